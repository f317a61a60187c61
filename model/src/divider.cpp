// ---------------------------------------------------------------------------
// divider.cpp    pulse-swallow divider programming and start
// ---------------------------------------------------------------------------
#include "divider.hpp"

#include "measure_error.hpp"

#include <cmath>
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

// ---------------------------------------------------------------------------
// Chain
// ---------------------------------------------------------------------------

DividerChain::DividerChain(int program_count, int swallow_count)
    : program_count_(program_count), swallow_count_(swallow_count)
{
    hold();
}

void DividerChain::hold_counter()
{
    count_         = program_count_;
    div_           = false;
    counter_reset_ = true;
}

void DividerChain::hold()
{
    hold_counter();
    retimed_ = true;
    q1_ = swallow_count_ == 0;
    q2_ = q3_ = false;
}

// mc = nor(c2, c1c0 > a1a0), and a1 | a0 while the counter is held.
bool DividerChain::swallow() const
{
    if (counter_reset_)
        return swallow_count_ > 0;
    return count_ < 4 && count_ <= swallow_count_;
}

bool DividerChain::edge(bool rising, bool rst)
{
    // rst holds pll_count and sets the retiming at once, the retimed rst
    // releases them
    if (rst) {
        hold_counter();
        sampled_ = true;
    }
    if (!rising) {
        retimed_ = sampled_;
        if (retimed_)
            hold();
        else
            counter_reset_ = false;
        return false;
    }
    const bool gated = retimed_;
    sampled_ = rst;
    if (gated)
        return false;

    // mc is sampled before the counter moves on the pout edge
    const bool mc = swallow();
    const bool pout_before = pout();
    const bool q1 = !q2_ && !q3_;
    const bool q2 = q1_;
    const bool q3 = q2_ && mc;
    q1_ = q1;
    q2_ = q2;
    q3_ = q3;
    if (pout_before || !pout() || counter_reset_)
        return false;

    // div = tc one pout edge late, tc at c = 1, which reloads M
    const bool terminal = count_ == 1;
    const bool rose = terminal && !div_;
    div_   = terminal;
    count_ = terminal ? program_count_ : count_ - 1;
    return rose;
}

// ---------------------------------------------------------------------------
// Start
// ---------------------------------------------------------------------------

DividerCount divider_count(int program_count, int swallow_count)
{
    if (program_count < 1)
        throw MeasureError("pll_count needs M of 1 or more, got " + std::to_string(program_count));

    // held, sampled low on a rising edge, released on the falling edge after
    // it, then counted from edge 1
    DividerChain chain(program_count, swallow_count);
    chain.edge(false, true);
    chain.edge(true, false);
    chain.edge(false, false);

    DividerCount count;
    const long limit = 4 * 5 * (long(program_count) + 1);
    long first = 0;
    for (long clock = 1; clock <= limit; ++clock) {
        const bool rose = chain.edge(true, false);
        chain.edge(false, false);
        if (!rose)
            continue;
        if (first == 0) {
            first = clock;
            continue;
        }
        count.first  = first;
        count.period = clock - first;
        return count;
    }
    throw MeasureError("the divider gives no two div edges with M = " + std::to_string(program_count) +
                       " and A = " + std::to_string(swallow_count));
}

double first_clock_phase(double release_phase) { return std::floor(release_phase) + 2.0; }

}  // namespace pll
