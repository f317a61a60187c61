// ---------------------------------------------------------------------------
// measure_error.hpp    exception for bad measurement input
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace pll {

class MeasureError : public std::runtime_error {
public:
    explicit MeasureError(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace pll
