// ngspice wrdata table
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

// Any input or measurement that can't give a figure
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One signal against the table's time column
struct Trace {
    const std::vector<double>& time;
    const std::vector<double>& value;
};

class Table {
public:
    // Read a table written with wr_singlescale and wr_vecnames
    static Table load(const std::string& path);
    static Table parse(const std::string& text, const std::string& origin);

    const std::vector<double>& time() const { return columns_.front(); }
    Trace trace(const std::string& name) const;
    bool has(const std::string& name) const;
    const std::vector<std::string>& names() const { return names_; }

private:
    int find(const std::string& name) const;

    std::string origin_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

// Parse a number, the whole word or an error naming what
double parse_number(const std::string& word, const std::string& what);

// The word rise or fall, or an error naming what
const std::string& rise_or_fall(const std::string& word, const std::string& what);

// Whole text of a file, or an error naming what it should have held
std::string read_text(const std::string& path, const std::string& what);

// Split a comma-separated list, empty items refused
std::vector<std::string> split_list(const std::string& text, const std::string& what);

}  // namespace meas
