// ---------------------------------------------------------------------------
// characterisation.hpp    block characterisation at one corner
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <istream>
#include <map>
#include <string>
#include <vector>

namespace pll {

constexpr int band_count = 8;
constexpr int code_count = 8;

// Monotone cubic (Fritsch-Carlson) through measured points, linear outside.
class MonotoneCurve {
public:
    MonotoneCurve() = default;
    MonotoneCurve(std::vector<double> x, std::vector<double> y);

    double value(double x) const;
    double slope(double x) const;
    double inverse(double y) const;   // y must be strictly monotone in x
    bool   empty() const { return x_.empty(); }
    double first_x() const { return x_.front(); }
    double last_x() const { return x_.back(); }

private:
    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> d_;   // end-point slopes of each knot
};

// Piecewise-linear curve, held flat outside its points.
class LinearCurve {
public:
    LinearCurve() = default;
    LinearCurve(std::vector<double> x, std::vector<double> y);

    double value(double x) const;
    bool   empty() const { return x_.empty(); }
    double first_x() const { return x_.front(); }
    double last_x() const { return x_.back(); }
    double first_y() const { return y_.front(); }
    double last_y() const { return y_.back(); }
    double first_reach(double y) const;   // first x at which the curve reaches y

private:
    std::vector<double> x_;
    std::vector<double> y_;
};

// Noise density against offset, log-log between points, flat outside them.
class NoiseSpectrum {
public:
    NoiseSpectrum() = default;
    NoiseSpectrum(std::vector<double> offset_hz, std::vector<double> density);

    double value(double offset_hz) const;
    std::size_t size() const { return offset_.size(); }
    bool   empty() const { return offset_.empty(); }
    double first_offset() const;
    double last_offset() const;

private:
    std::vector<double> offset_;        // ln Hz
    std::vector<double> log_density_;
};

// Frequency against vset of one band. From ring_curve_points points up the band
// has a monotone curve, below that only its points, each valid within
// ring_point_reach of its own vset.
constexpr std::size_t ring_curve_points = 5;
constexpr double      ring_point_reach  = 1e-3;   // V

class RingBand {
public:
    RingBand() = default;
    RingBand(int band, std::vector<double> vset, std::vector<double> hz, std::string source = "");

    bool   has_curve() const { return !curve_.empty(); }
    double value(double vset) const;
    double slope(double vset) const;
    double inverse(double hz) const;
    const std::vector<double>& points() const { return vset_; }

private:
    [[noreturn]] void no_curve(const std::string& need) const;

    int                 band_ = 0;
    std::string         source_;
    std::vector<double> vset_;
    std::vector<double> hz_;
    MonotoneCurve       curve_;
};

struct Taps {
    double vacc_lo  = 0.0;
    double vmid     = 0.0;
    double vacc_hi  = 0.0;
    double vtrim_lo = 0.0;
    double vtrim_hi = 0.0;
    double vclamp   = 0.0;
};

// What a command reads. A search run needs only the corner, taps and ring
// points, and ignores every other record.
enum class Required { search, loop };

struct Characterisation {
    std::string source;
    bool        loop_blocks = false;   // pump, gain, pfd, filter, precharge and regulator read
    std::string corner;
    double fref = 0.0;
    double vdd  = 0.0;
    Taps   taps;

    std::array<RingBand, band_count>      ring;       // Hz against vset
    std::array<LinearCurve, code_count>   pump_up;    // A against vctrl
    std::array<LinearCurve, code_count>   pump_down;
    std::array<double, code_count>        pump_gain{};    // charge over t_err near zero error, 0 if not given
    std::array<double, code_count>        pump_wide{};    // the same beyond pump_break, 0 if not given
    std::array<double, code_count>        pump_break{};   // single-sided time at which it changes
    double gain_vctrl = 0.0;   // vctrl of the pump_gain and pump_wide decks

    double pfd_reset  = 0.0;
    double pfd_offset = 0.0;
    double r_ohm = 0.0;
    double c1_f  = 0.0;
    double c2_f  = 0.0;

    LinearCurve precharge;       // vctrl against time after pre rises
    double regulator_tau = 0.0;  // area above the step response

    std::map<std::string, double> sigma;

    // jitter records, checked by require_jitter_records
    bool          temperature_seen = false;
    double        temperature_c    = 0.0;
    double        ring_carrier_hz  = 0.0;
    NoiseSpectrum ring_noise;   // one-sided S_phi (rad^2/Hz) at ring_carrier_hz
    NoiseSpectrum vset_noise;   // V/sqrt(Hz) referred to vset
    NoiseSpectrum pump_noise;   // A/sqrt(Hz) with up and dn both on

    double tap_voltage(int select) const;   // sel pins of pll_cal, 0 is vctrl
    bool   has_gain(int code) const;        // pump_gain and pump_wide records of the code read
    void   require_gain(int code) const;    // fails, naming the code, where it has none
    double sigma_total() const;
};

constexpr double pump_break_max = 1e-9;

Characterisation read_characterisation(std::istream& input, const std::string& source,
                                       Required required = Required::loop);
Characterisation read_characterisation_file(const std::string& path, Required required = Required::loop);

// The sigma and noise records are needed only by the jitter figures, so the
// other commands run on files without them.
constexpr std::size_t noise_points_min = 20;
void require_jitter_records(const Characterisation& cell, double low_hz, double high_hz);

// Area above a 0 to 1 step response, from t = 0.
double step_response_area(const std::vector<double>& time, const std::vector<double>& fraction);

}  // namespace pll
