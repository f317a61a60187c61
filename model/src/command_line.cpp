// ---------------------------------------------------------------------------
// command_line.cpp    positional arguments and options of the tools
// ---------------------------------------------------------------------------
#include "command_line.hpp"

#include "measure_error.hpp"
#include "numbers.hpp"

namespace pll {

CommandLine::CommandLine(const std::vector<std::string>& arguments, const std::set<std::string>& value_options,
                         const std::set<std::string>& flag_options, Repeats repeats)
{
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        const std::string& argument = arguments[i];
        if (argument.rfind("--", 0) != 0) {
            positional_.push_back(argument);
            continue;
        }

        const std::string name = argument.substr(2);
        if (flag_options.count(name)) {
            flags_.insert(name);
            continue;
        }
        if (!value_options.count(name))
            throw MeasureError("unknown option " + argument);
        if (i + 1 >= arguments.size())
            throw MeasureError("option " + argument + " needs a value");

        auto& given = values_[name];
        if (!given.empty() && repeats == Repeats::rejected)
            throw MeasureError("option " + argument + " given more than once");
        given.push_back(arguments[++i]);
    }
}

const std::string& CommandLine::text(const std::string& name) const
{
    if (!has(name))
        throw MeasureError("option --" + name + " is required");
    const auto& given = values_.at(name);
    if (given.size() > 1)
        throw MeasureError("option --" + name + " given more than once");
    return given.front();
}

double CommandLine::number(const std::string& name) const { return to_number("--" + name, text(name)); }

double CommandLine::number_or(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

std::vector<double> CommandLine::numbers(const std::string& name) const
{
    if (!has(name))
        throw MeasureError("option --" + name + " is required");
    std::vector<double> result;
    for (const auto& given : values_.at(name))
        result.push_back(to_number("--" + name, given));
    return result;
}

long CommandLine::integer(const std::string& name, long low, long high) const
{
    long value = 0;
    if (!parse_integer(text(name), value) || value < low || value > high)
        throw MeasureError("--" + name + " must be an integer from " + std::to_string(low) + " to " +
                           std::to_string(high) + ", got '" + text(name) + "'");
    return value;
}

double CommandLine::to_number(const std::string& what, const std::string& text)
{
    double value = 0.0;
    if (!parse_number(text, value))
        throw MeasureError(what + ": cannot read '" + text + "' as a number");
    return value;
}

long CommandLine::to_integer(const std::string& what, const std::string& text)
{
    long value = 0;
    if (!parse_integer(text, value))
        throw MeasureError(what + ": cannot read '" + text + "' as an integer");
    return value;
}

}  // namespace pll
