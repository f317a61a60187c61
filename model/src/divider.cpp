// ---------------------------------------------------------------------------
// divider.cpp    pulse-swallow divider programming
// ---------------------------------------------------------------------------
#include "divider.hpp"

#include "measure_error.hpp"

#include <string>

namespace pll {

SwallowProgram program_pulse_swallow(long divide_ratio, long modulus)
{
    if (modulus < 2)
        throw MeasureError("prescaler modulus must be 2 or more, got " + std::to_string(modulus));
    if (divide_ratio < 1)
        throw MeasureError("divide ratio must be positive, got " + std::to_string(divide_ratio));

    SwallowProgram program;
    program.program_count = divide_ratio / modulus;
    program.swallow_count = divide_ratio % modulus;

    // The swallow counter runs inside the program count, so A cannot exceed M.
    if (program.swallow_count > program.program_count)
        throw MeasureError("N = " + std::to_string(divide_ratio) + " cannot be programmed with a " +
                           std::to_string(modulus) + "/" + std::to_string(modulus + 1) +
                           " prescaler: A = " + std::to_string(program.swallow_count) +
                           " exceeds M = " + std::to_string(program.program_count));
    return program;
}

}  // namespace pll
