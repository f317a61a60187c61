// ---------------------------------------------------------------------------
// divider.hpp    pulse-swallow divider programming
// ---------------------------------------------------------------------------
#pragma once

namespace pll {

struct SwallowProgram {
    long program_count = 0;   // M
    long swallow_count = 0;   // A
};

// N = P M + A with 0 <= A < P, for a P/P+1 prescaler. Throws when A > M.
SwallowProgram program_pulse_swallow(long divide_ratio, long modulus);

}  // namespace pll
