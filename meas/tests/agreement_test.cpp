// Model agreement known-answer tests
#include <cmath>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "commands.hpp"

namespace {

std::string cases = "tests/cases/agreement";

struct Result {
    int code;
    std::string text;
};

Result compare(const std::string& transistors, const std::string& model, const std::string& hops = "1,2,3,4")
{
    std::ostringstream out;
    std::ostringstream err;
    const int code = meas::run({"modelerror", "--transistors", cases + "/" + transistors, "--model",
                                cases + "/" + model, "--hops", hops, "--period-ps", "250", "--step-cycles", "5,35",
                                "--steps-ps", "37.5,-37.5"},
                               out, err);
    return {code, out.str() + err.str()};
}

std::string word(const Result& result, const std::string& name)
{
    std::istringstream lines(result.text);
    for (std::string line; std::getline(lines, line);) {
        if (line.compare(0, name.size() + 3, name + " = ") == 0)
            return line.substr(name.size() + 3);
        if (line.compare(0, name.size() + 1, name + " ") == 0)
            return line.substr(name.size() + 1);
    }
    return "";
}

double figure(const Result& result, const std::string& name)
{
    const std::string text = word(result, name);
    return text.empty() ? NAN : std::stod(text);
}

void expect(const std::string& name, const Result& result, double error_pct, const std::string& hop,
            const std::string& step, const std::string& polarity)
{
    const double value = figure(result, "model_error_pct");
    check(name, result.code == 0 && std::abs(value - error_pct) <= 0.02 && word(result, "# worst_hop") == hop &&
                    word(result, "# worst_step") == step && word(result, "# worst_polarity") == polarity,
          result.text);
}

void refused(const std::string& name, const Result& result)
{
    check(name, result.code != 0 && result.text.find("model_error_pct") == std::string::npos, result.text);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];

    // Known answers
    expect("agreement, identical", compare("transistors.txt", "model.txt"), 0.0, "1", "1", "rise");
    const Result late = compare("transistors.txt", "model_hop3_late.txt");
    expect("agreement, hop 3 late by a tenth of the step", late, 10.0, "3", "1", "fall");
    check("agreement, hop 3 late from cycle 1", word(late, "# worst_cycle") == "1", late.text);
    const Result early = compare("transistors.txt", "model_hop1_early.txt");
    expect("agreement, hop 1 early after the second step", early, 10.0, "1", "2", "rise");
    check("agreement, hop 1 paired one cycle on", word(early, "# hop1_rise_shift_cycles") == "1" &&
                                                     std::abs(figure(early, "# hop1_rise_offset_ps") - 18) < 0.01,
          early.text);
    check("agreement, hop 1 early at its own cycles", word(early, "# worst_source_cycle") == "38" ||
                                                          word(early, "# worst_source_cycle") == "39" ||
                                                          word(early, "# worst_source_cycle") == "40",
          early.text);

    // Worst of two, in both orders
    expect("agreement, 5 % at hop 2 and 10 % at hop 4", compare("transistors.txt", "model_two_off.txt"), 10.0, "4",
           "1", "fall");
    expect("agreement, 10 % at hop 2 and 5 % at hop 4", compare("transistors.txt", "model_two_off_reversed.txt"),
           10.0, "2", "1", "rise");

    // Swapped polarity and a step of the wrong sign
    const Result swapped = compare("transistors.txt", "model_swapped.txt");
    check("agreement, polarities swapped", swapped.code != 0 || figure(swapped, "model_error_pct") > 25,
          swapped.text);
    const Result sign = compare("transistors.txt", "model_step_sign.txt");
    check("agreement, step sign reversed", sign.code != 0 || figure(sign, "model_error_pct") > 150, sign.text);

    // Missing or spoiled input
    refused("agreement, model without hop 2", compare("transistors.txt", "model_no_hop2.txt"));
    refused("agreement, model with a cycle gap", compare("transistors.txt", "model_gap.txt"));
    refused("agreement, model shorter than the run", compare("transistors.txt", "model_short.txt"));
    refused("agreement, model garbled", compare("transistors.txt", "model_garbled.txt"));
    refused("agreement, settling run without hop 3", compare("transistors_no_hop3.txt", "model.txt"));
    refused("agreement, settling run with a cycle gap", compare("transistors_gap.txt", "model.txt"));
    refused("agreement, settling run without final phases", compare("transistors_no_finals.txt", "model.txt"));
    refused("agreement, settling run garbled", compare("transistors_garbled.txt", "model.txt"));
    refused("agreement, hop 0 not in the settling run", compare("transistors.txt", "model.txt", "0,1,2,3,4"));
    refused("agreement, settling hop left out of --hops", compare("transistors.txt", "model.txt", "1,2,3"));
    refused("agreement, missing file", compare("transistors.txt", "no_such_model.txt"));
    return summary();
}
