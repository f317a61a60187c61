// ---------------------------------------------------------------------------
// numbers.hpp    strict text to number conversion
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace pll {

// True only when the whole text is one finite number.
bool parse_number(const std::string& text, double& value);
bool parse_integer(const std::string& text, long& value);

}  // namespace pll
