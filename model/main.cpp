// crasurf-model entry point
#include <iostream>

#include "scenarios.hpp"

int main(int argc, char** argv)
{
    return model::run(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
