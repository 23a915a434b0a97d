// ngspice wrdata table
#include "table.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// Reduce v(node) to node and i(source) to source#branch, so either spelling finds a column
std::string bare(const std::string& name)
{
    std::string key = lower(name);
    const bool wrapped = key.size() > 3 && key[1] == '(' && key.back() == ')';
    if (wrapped && key[0] == 'v')
        return key.substr(2, key.size() - 3);
    if (wrapped && key[0] == 'i')
        return key.substr(2, key.size() - 3) + "#branch";
    return key;
}

}  // namespace

double parse_number(const std::string& word, const std::string& what)
{
    if (word.empty())
        throw Error("empty number for " + what);
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    // Take an underflow as the tiny number it is, because ngspice writes denormals such as 1e-309
    const bool overflow = errno == ERANGE && std::abs(value) > 1.0;
    if (end != word.c_str() + word.size() || overflow || !std::isfinite(value))
        throw Error("cannot read '" + word + "' as a number for " + what);
    return value;
}

const std::string& rise_or_fall(const std::string& word, const std::string& what)
{
    static const std::string rise = "rise";
    static const std::string fall = "fall";
    if (word == rise)
        return rise;
    if (word == fall)
        return fall;
    throw Error(what + " " + word + " is neither rise nor fall");
}

std::vector<std::string> split_list(const std::string& text, const std::string& what)
{
    std::vector<std::string> items;
    std::string item;
    std::istringstream stream(text);
    while (std::getline(stream, item, ',')) {
        if (item.empty())
            throw Error("empty item in the list for " + what);
        items.push_back(item);
    }
    if (items.empty() || text.back() == ',')
        throw Error("empty item in the list for " + what);
    return items;
}

std::string read_text(const std::string& path, const std::string& what)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + what + " " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

Table Table::load(const std::string& path)
{
    return parse(read_text(path, "table"), path);
}

Table Table::parse(const std::string& text, const std::string& origin)
{
    Table table;
    table.origin_ = origin;
    std::istringstream lines(text);
    std::string line;

    // Read the header of vector names
    while (std::getline(lines, line) && line.find_first_not_of(" \t\r") == std::string::npos) {
    }
    std::istringstream header(line);
    for (std::string name; header >> name;)
        table.names_.push_back(name);
    if (table.names_.size() < 2 || lower(table.names_.front()) != "time")
        throw Error(origin + ": header must start with time and name at least one vector "
                    "(write it with wr_singlescale and wr_vecnames)");
    table.columns_.resize(table.names_.size());

    // Read the rows
    int row = 1;
    while (std::getline(lines, line)) {
        ++row;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream words(line);
        std::size_t column = 0;
        for (std::string word; words >> word; ++column) {
            if (column >= table.columns_.size())
                throw Error(origin + ": row " + std::to_string(row) + " has more values than the header");
            table.columns_[column].push_back(
                parse_number(word, origin + " row " + std::to_string(row)));
        }
        if (column != table.columns_.size())
            throw Error(origin + ": row " + std::to_string(row) + " has fewer values than the header");
    }
    if (table.columns_.front().size() < 2)
        throw Error(origin + ": table has fewer than two rows");

    // Check that time never runs backwards
    const auto& time = table.columns_.front();
    for (std::size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            throw Error(origin + ": time runs backwards at row " + std::to_string(i + 2) +
                        " (more than one analysis in one table?)");
    return table;
}

int Table::find(const std::string& name) const
{
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (lower(names_[i]) == lower(name))
            return static_cast<int>(i);
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (bare(names_[i]) == bare(name))
            return static_cast<int>(i);
    return -1;
}

bool Table::has(const std::string& name) const
{
    return find(name) >= 0;
}

Trace Table::trace(const std::string& name) const
{
    const int index = find(name);
    if (index < 0)
        throw Error(origin_ + ": no column " + name);
    return Trace{columns_.front(), columns_[index]};
}

}  // namespace meas
