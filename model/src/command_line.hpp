// ---------------------------------------------------------------------------
// command_line.hpp    positional arguments and options of the tools
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace pll {

class CommandLine {
public:
    // With kept, every value of a repeated option is stored and a single-value
    // read rejects the repeat, so the error comes only when the option is used.
    enum class Repeats { rejected, kept };

    CommandLine(const std::vector<std::string>& arguments, const std::set<std::string>& value_options,
                const std::set<std::string>& flag_options = {}, Repeats repeats = Repeats::rejected);

    std::size_t positional_count() const { return positional_.size(); }
    const std::string& positional(std::size_t index) const { return positional_.at(index); }
    bool flag(const std::string& name) const { return flags_.count(name) > 0; }
    bool has(const std::string& name) const { return values_.count(name) > 0; }

    const std::string& text(const std::string& name) const;
    double number(const std::string& name) const;
    double number_or(const std::string& name, double fallback) const;
    std::vector<double> numbers(const std::string& name) const;
    long integer(const std::string& name, long low, long high) const;

    static double to_number(const std::string& what, const std::string& text);
    static long to_integer(const std::string& what, const std::string& text);

private:
    std::vector<std::string> positional_;
    std::map<std::string, std::vector<std::string>> values_;
    std::set<std::string> flags_;
};

}  // namespace pll
