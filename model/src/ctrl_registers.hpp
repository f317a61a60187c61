// ---------------------------------------------------------------------------
// ctrl_registers.hpp    pll_ctrl register map
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>

namespace pll::reg {

// ---------------------------------------------------------------------------
// Addresses
// ---------------------------------------------------------------------------
constexpr unsigned control         = 0x0;
constexpr unsigned status          = 0x1;
constexpr unsigned monitor         = 0x2;
constexpr unsigned tolerance       = 0x3;
constexpr unsigned gain            = 0x4;
constexpr unsigned manual          = 0x5;
constexpr unsigned trim_difference = 0x6;
constexpr unsigned start           = 0x7;

// ---------------------------------------------------------------------------
// Fields
// ---------------------------------------------------------------------------
struct Field {
    unsigned shift;
    unsigned width;

    constexpr unsigned mask() const { return ((1u << width) - 1u) << shift; }
    constexpr unsigned get(unsigned word) const { return (word >> shift) & ((1u << width) - 1u); }
    constexpr unsigned put(unsigned value) const { return (value << shift) & mask(); }
};

// control
constexpr Field enable        {0, 1};
constexpr Field restart       {1, 1};   // write 1, reads 0
constexpr Field manual_band   {2, 1};
constexpr Field manual_trim   {3, 1};
constexpr Field divide_ratio  {8, 5};   // N, written values outside 12 to 16 are held at the ends

// status (lock_lost and monitor_fault are sticky, write 1 to clear)
constexpr Field lock          {0, 1};
constexpr Field lock_lost     {1, 1};
constexpr Field no_clock      {2, 1};
constexpr Field cal_fail      {3, 1};
constexpr Field monitor_fault {4, 1};
constexpr Field band          {5, 3};
constexpr Field trim          {8, 3};
constexpr Field state         {12, 4};

// monitor
constexpr Field monitor_count {0, 12};
constexpr Field monitor_valid {15, 1};

// tolerance, gain, manual, trim difference, start
constexpr Field tolerance_counts  {0, 8};
constexpr Field gain_value        {0, 16};
constexpr Field manual_band_value {0, 3};
constexpr Field manual_trim_value {4, 3};
constexpr Field difference_counts {0, 12};
constexpr Field start_code        {0, 3};
constexpr Field start_cycles      {8, 8};

// ---------------------------------------------------------------------------
// Sequencer states
// ---------------------------------------------------------------------------
enum class State : unsigned {
    idle        = 0,
    power_up    = 1,
    band_search = 2,
    accept      = 3,
    trim        = 4,
    trim_code   = 5,
    acquire     = 6,
    locked      = 7,
    track       = 8,
    cal_fail    = 9,
};

// ---------------------------------------------------------------------------
// Reset values and the gain format
// ---------------------------------------------------------------------------
constexpr unsigned control_reset   = 14u << 8;   // disabled, N = 14
constexpr unsigned tolerance_reset = 4;
constexpr unsigned gain_reset      = 1970;       // 7.695 counts
constexpr unsigned manual_reset    = (3u << 4) | 4u;
constexpr unsigned start_reset     = 0;          // off, the calibrated code from the release

// G is unsigned Q8.8 in counts of the 128-cycle trim window.
constexpr unsigned gain_fraction_bits = 8;

constexpr double gain_to_counts(unsigned raw) { return raw / double(1u << gain_fraction_bits); }
constexpr unsigned gain_from_counts(double counts)
{
    return unsigned(counts * double(1u << gain_fraction_bits) + 0.5);
}

}  // namespace pll::reg
