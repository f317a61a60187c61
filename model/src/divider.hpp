// ---------------------------------------------------------------------------
// divider.hpp    pulse-swallow divider programming and start
// ---------------------------------------------------------------------------
#pragma once

namespace pll {

struct SwallowProgram {
    long program_count = 0;   // M
    long swallow_count = 0;   // A
};

// N = P M + A with 0 <= A < P, for a P/P+1 prescaler. Throws when A > M.
SwallowProgram program_pulse_swallow(long divide_ratio, long modulus);

// pll_presc and pll_count one clk_loc edge at a time. While rst is high
// pll_count holds c = M with div low and mc = a1 | a0, and the prescaler,
// whose clock is gated by rst sampled on a rising clk_loc edge and passed on
// the falling edge after it, holds (q1 q2 q3) = [A = 0]00, one clock on from
// the state that begins the cycle of c = M. pout = not q2.
class DividerChain {
public:
    DividerChain(int program_count, int swallow_count);

    // One clk_loc edge with rst at that instant; true when div rises on it.
    bool edge(bool rising, bool rst);
    void hold();

    bool q1() const { return q1_; }
    bool q2() const { return q2_; }
    bool q3() const { return q3_; }
    bool pout() const { return !q2_; }
    bool div() const { return div_; }
    int  count() const { return count_; }
    bool swallow() const;   // mc
    bool retimed_reset() const { return retimed_; }

private:
    void hold_counter();

    int  program_count_;
    int  swallow_count_;
    bool q1_ = false;
    bool q2_ = false;
    bool q3_ = false;
    int  count_ = 0;
    bool div_ = false;
    bool counter_reset_ = true;
    bool sampled_ = true;
    bool retimed_ = true;
};

// Rising clk_loc edges from edge 1, the first after the retimed release,
// to the first div edge (counted inclusive), and between later div edges.
struct DividerCount {
    long first  = 0;
    long period = 0;
};

// Counted on the chain; throws when M < 1 or div never rises.
DividerCount divider_count(int program_count, int swallow_count);

// clk_loc rises at whole VCO phases and falls half-way between them. rst
// falling at phase r is sampled on the next rising edge and passed to the
// clock gate on the falling edge after it, so edge 1, the first gated clock,
// is the rising edge after that, 1 to 2 cycles after r.
double first_clock_phase(double release_phase);

}  // namespace pll
