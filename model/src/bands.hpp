// ---------------------------------------------------------------------------
// bands.hpp    oscillator band table figures
// ---------------------------------------------------------------------------
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace pll {

struct Band {
    long   number = 0;
    double v_low  = 0.0;
    double v_high = 0.0;
    double f_low  = 0.0;   // Hz at v_low
    double f_high = 0.0;   // Hz at v_high

    double kvco() const { return (f_high - f_low) / (v_high - v_low); }
    double bottom() const;
    double top() const;
};

struct BandFigures {
    double cover_low   = 0.0;   // Hz
    double cover_high  = 0.0;   // Hz
    double overlap_pct = 0.0;
    double kvco_max    = 0.0;   // Hz/V
    double kvco_min    = 0.0;   // Hz/V
};

std::vector<Band> parse_band_table(std::istream& input, const std::string& source);
std::vector<Band> read_band_table(const std::string& path);

// Overlap of two frequency intervals as a share of the narrower, negative for a gap.
double overlap_percent(const Band& first, const Band& second);

BandFigures band_figures(std::vector<Band> bands);

}  // namespace pll
