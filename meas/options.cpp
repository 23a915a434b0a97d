// Command-line options of crasurf-meas
#include "options.hpp"

#include "table.hpp"

namespace meas {

int print_lines(std::ostream& out, std::ostream& err, const std::function<std::vector<std::string>()>& make)
{
    try {
        for (const std::string& line : make())
            out << line << '\n';
        return 0;
    } catch (const Error& error) {
        err << "crasurf-meas: error: " << error.what() << '\n';
        return 2;
    }
}

Options parse_options(const std::vector<std::string>& arguments, const std::set<std::string>& allowed,
                      const std::set<std::string>& flags)
{
    Options options;
    for (std::size_t i = 1; i < arguments.size(); ++i) {
        const std::string& key = arguments[i];
        if (key.compare(0, 2, "--") != 0 || !allowed.count(key.substr(2)))
            throw Error("unknown option " + key + " for " + arguments[0]);
        if (options.count(key.substr(2)))
            throw Error("option " + key + " given twice");
        if (flags.count(key.substr(2))) {
            options[key.substr(2)] = "";
            continue;
        }
        if (i + 1 >= arguments.size())
            throw Error("option " + key + " needs a value");
        options[key.substr(2)] = arguments[++i];
    }
    return options;
}

const std::string& required(const Options& options, const std::string& key)
{
    const auto found = options.find(key);
    if (found == options.end())
        throw Error("missing option --" + key);
    return found->second;
}

double number(const Options& options, const std::string& key)
{
    return parse_number(required(options, key), "--" + key);
}

double number_or(const Options& options, const std::string& key, double fallback)
{
    return options.count(key) ? number(options, key) : fallback;
}

double positive(const Options& options, const std::string& key)
{
    const double value = number(options, key);
    if (!(value > 0))
        throw Error("--" + key + " must be positive");
    return value;
}

}  // namespace meas
