// ---------------------------------------------------------------------------
// numbers.cpp    strict text to number conversion
// ---------------------------------------------------------------------------
#include "numbers.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace pll {

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;

    const char* begin = text.c_str();
    char* end = nullptr;
    const double parsed = std::strtod(begin, &end);
    if (end != begin + text.size() || !std::isfinite(parsed))
        return false;

    value = parsed;
    return true;
}

bool parse_integer(const std::string& text, long& value)
{
    if (text.empty())
        return false;

    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const long parsed = std::strtol(begin, &end, 10);
    if (end != begin + text.size() || errno == ERANGE)
        return false;

    value = parsed;
    return true;
}

}  // namespace pll
