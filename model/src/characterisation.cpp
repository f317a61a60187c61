// ---------------------------------------------------------------------------
// characterisation.cpp    characterisation file reader and curves
// ---------------------------------------------------------------------------
#include "characterisation.hpp"

#include "jitter.hpp"
#include "measure_error.hpp"
#include "numbers.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <numeric>
#include <set>
#include <sstream>

namespace pll {

// ---------------------------------------------------------------------------
// Curves
// ---------------------------------------------------------------------------

namespace {

void sort_points(std::vector<double>& x, std::vector<double>& y)
{
    std::vector<size_t> order(x.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return x[a] < x[b]; });

    std::vector<double> xs, ys;
    for (size_t k : order) {
        xs.push_back(x[k]);
        ys.push_back(y[k]);
    }
    x = xs;
    y = ys;
}

size_t segment_of(const std::vector<double>& x, double at)
{
    const auto upper = std::upper_bound(x.begin(), x.end(), at);
    size_t k = upper == x.begin() ? 0 : size_t(upper - x.begin()) - 1;
    return std::min(k, x.size() - 2);
}

}  // namespace

MonotoneCurve::MonotoneCurve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    sort_points(x_, y_);
    const size_t n = x_.size();
    for (size_t k = 1; k < n; ++k)
        if (!(x_[k] > x_[k - 1]))
            throw MeasureError("curve has two points at x = " + std::to_string(x_[k]));

    std::vector<double> secant(n - 1);
    for (size_t k = 0; k + 1 < n; ++k)
        secant[k] = (y_[k + 1] - y_[k]) / (x_[k + 1] - x_[k]);

    d_.assign(n, 0.0);
    d_[0]     = secant.front();
    d_[n - 1] = secant.back();
    for (size_t k = 1; k + 1 < n; ++k) {
        if (secant[k - 1] * secant[k] <= 0.0)
            continue;
        const double w1 = 2 * (x_[k + 1] - x_[k]) + (x_[k] - x_[k - 1]);
        const double w2 = (x_[k + 1] - x_[k]) + 2 * (x_[k] - x_[k - 1]);
        d_[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k]);
    }
}

double MonotoneCurve::value(double at) const
{
    if (at <= x_.front())
        return y_.front() + d_.front() * (at - x_.front());
    if (at >= x_.back())
        return y_.back() + d_.back() * (at - x_.back());

    const size_t k = segment_of(x_, at);
    const double h = x_[k + 1] - x_[k];
    const double t = (at - x_[k]) / h;
    const double h00 = (1 + 2 * t) * (1 - t) * (1 - t);
    const double h10 = t * (1 - t) * (1 - t);
    const double h01 = t * t * (3 - 2 * t);
    const double h11 = t * t * (t - 1);
    return h00 * y_[k] + h10 * h * d_[k] + h01 * y_[k + 1] + h11 * h * d_[k + 1];
}

double MonotoneCurve::slope(double at) const
{
    if (at <= x_.front())
        return d_.front();
    if (at >= x_.back())
        return d_.back();

    const size_t k = segment_of(x_, at);
    const double h = x_[k + 1] - x_[k];
    const double t = (at - x_[k]) / h;
    const double g00 = 6 * t * t - 6 * t;
    const double g10 = 3 * t * t - 4 * t + 1;
    const double g01 = -g00;
    const double g11 = 3 * t * t - 2 * t;
    return (g00 * y_[k] + g01 * y_[k + 1]) / h + g10 * d_[k] + g11 * d_[k + 1];
}

double MonotoneCurve::inverse(double target) const
{
    const bool rising = y_.back() > y_.front();
    double lo = x_.front() - (x_.back() - x_.front());
    double hi = x_.back() + (x_.back() - x_.front());

    // widen until bracketed, the curve is linear outside its points
    for (int k = 0; k < 60 && (value(lo) - target) * (value(hi) - target) > 0; ++k) {
        const double span = hi - lo;
        lo -= span;
        hi += span;
    }
    if ((value(lo) - target) * (value(hi) - target) > 0)
        throw MeasureError("curve never reaches " + std::to_string(target));

    for (int k = 0; k < 200; ++k) {
        const double mid = 0.5 * (lo + hi);
        if ((value(mid) < target) == rising)
            lo = mid;
        else
            hi = mid;
    }
    return 0.5 * (lo + hi);
}

LinearCurve::LinearCurve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    sort_points(x_, y_);
    for (size_t k = 1; k < x_.size(); ++k)
        if (!(x_[k] > x_[k - 1]))
            throw MeasureError("curve has two points at x = " + std::to_string(x_[k]));
}

double LinearCurve::value(double at) const
{
    if (x_.size() == 1 || at <= x_.front())
        return y_.front();
    if (at >= x_.back())
        return y_.back();
    const size_t k = segment_of(x_, at);
    return y_[k] + (y_[k + 1] - y_[k]) * (at - x_[k]) / (x_[k + 1] - x_[k]);
}

double LinearCurve::first_reach(double target) const
{
    if ((y_.front() - target) * (y_.back() - y_.front()) >= 0.0)
        return x_.front();
    for (size_t k = 0; k + 1 < x_.size(); ++k) {
        const double a = y_[k] - target, b = y_[k + 1] - target;
        if (a * b <= 0.0 && a != b)
            return x_[k] + (x_[k + 1] - x_[k]) * a / (a - b);
    }
    return x_.back();
}

NoiseSpectrum::NoiseSpectrum(std::vector<double> offset_hz, std::vector<double> density)
{
    sort_points(offset_hz, density);
    for (size_t k = 0; k < offset_hz.size(); ++k) {
        if (!(offset_hz[k] > 0.0) || !(density[k] > 0.0))
            throw MeasureError("noise offsets and densities must be positive");
        if (k > 0 && !(offset_hz[k] > offset_hz[k - 1]))
            throw MeasureError("noise spectrum has two points at " + std::to_string(offset_hz[k]) + " Hz");
        offset_.push_back(std::log(offset_hz[k]));
        log_density_.push_back(std::log(density[k]));
    }
}

double NoiseSpectrum::value(double offset_hz) const
{
    const double at = std::log(offset_hz);
    if (offset_.size() == 1 || at <= offset_.front())
        return std::exp(log_density_.front());
    if (at >= offset_.back())
        return std::exp(log_density_.back());
    const size_t k = segment_of(offset_, at);
    const double t = (at - offset_[k]) / (offset_[k + 1] - offset_[k]);
    return std::exp(log_density_[k] + t * (log_density_[k + 1] - log_density_[k]));
}

double NoiseSpectrum::first_offset() const { return std::exp(offset_.front()); }
double NoiseSpectrum::last_offset() const { return std::exp(offset_.back()); }

// ---------------------------------------------------------------------------
// Ring bands
// ---------------------------------------------------------------------------

RingBand::RingBand(int band, std::vector<double> vset, std::vector<double> hz, std::string source)
    : band_(band), source_(std::move(source)), vset_(std::move(vset)), hz_(std::move(hz))
{
    const std::string name = "band " + std::to_string(band_);
    if (vset_.empty())
        throw MeasureError(name + " has no ring points");
    sort_points(vset_, hz_);
    for (size_t k = 1; k < vset_.size(); ++k) {
        if (!(vset_[k] > vset_[k - 1]))
            throw MeasureError(name + " has two ring points at vset = " + std::to_string(vset_[k]) + " V");
        if (!(hz_[k] > hz_[k - 1]))
            throw MeasureError("ring frequency of " + name + " does not rise with vset");
    }
    if (vset_.size() >= ring_curve_points)
        curve_ = MonotoneCurve(vset_, hz_);
}

void RingBand::no_curve(const std::string& need) const
{
    std::string points;
    char text[24];
    for (double vset : vset_) {
        std::snprintf(text, sizeof text, "%s%.4f", points.empty() ? "" : ", ", vset);
        points += text;
    }
    throw MeasureError((source_.empty() ? "" : source_ + ": ") + "band " + std::to_string(band_) +
                       " has no ring curve (points at " + (points.empty() ? "none" : points + " V") +
                       " only), needed " + need);
}

double RingBand::value(double vset) const
{
    if (has_curve())
        return curve_.value(vset);

    size_t nearest = vset_.size();
    for (size_t k = 0; k < vset_.size(); ++k)
        if (std::fabs(vset - vset_[k]) <= ring_point_reach &&
            (nearest == vset_.size() || std::fabs(vset - vset_[k]) < std::fabs(vset - vset_[nearest])))
            nearest = k;
    if (nearest == vset_.size()) {
        char need[48];
        std::snprintf(need, sizeof need, "at vset = %.4f V", vset);
        no_curve(need);
    }
    return hz_[nearest];
}

double RingBand::slope(double vset) const
{
    if (!has_curve()) {
        char need[56];
        std::snprintf(need, sizeof need, "for its Kvco at vset = %.4f V", vset);
        no_curve(need);
    }
    return curve_.slope(vset);
}

double RingBand::inverse(double hz) const
{
    if (!has_curve()) {
        char need[56];
        std::snprintf(need, sizeof need, "for its vset at %.4g MHz", hz / 1e6);
        no_curve(need);
    }
    return curve_.inverse(hz);
}

double step_response_area(const std::vector<double>& time, const std::vector<double>& fraction)
{
    std::vector<double> t = time, f = fraction;
    sort_points(t, f);
    if (t.front() > 0.0) {
        t.insert(t.begin(), 0.0);
        f.insert(f.begin(), 0.0);
    }

    double area = 0.0;
    for (size_t k = 1; k < t.size(); ++k)
        area += (t[k] - t[k - 1]) * (1.0 - 0.5 * (f[k] + f[k - 1]));
    return area;
}

// ---------------------------------------------------------------------------
// Characterisation
// ---------------------------------------------------------------------------

double Characterisation::tap_voltage(int select) const
{
    switch (select) {
    case 1: return taps.vacc_lo;
    case 2: return taps.vmid;
    case 3: return taps.vacc_hi;
    case 4: return taps.vtrim_lo;
    case 5: return taps.vtrim_hi;
    default: throw MeasureError("pll_cal has no source " + std::to_string(select));
    }
}

bool Characterisation::has_gain(int code) const
{
    return code >= 0 && code < code_count && pump_gain[code] > 0.0 && pump_wide[code] > 0.0;
}

void Characterisation::require_gain(int code) const
{
    if (has_gain(code))
        return;
    std::string given;
    for (int other = 0; other < code_count; ++other)
        if (has_gain(other))
            given += (given.empty() ? "" : " ") + std::to_string(other);
    throw MeasureError((source.empty() ? "" : source + ": ") + "code " + std::to_string(code) +
                       " has no pump gain records (given for codes " + given + ")");
}

double Characterisation::sigma_total() const
{
    std::vector<double> values;
    for (const auto& entry : sigma)
        values.push_back(entry.second);
    return sum_in_power(values);
}

namespace {

struct Points {
    std::vector<double> x, y, z;
};

class Reader {
public:
    Reader(const std::string& source) : source_(source) {}

    [[noreturn]] void fail(const std::string& what) const
    {
        throw MeasureError(source_ + ":" + std::to_string(line_) + ": " + what);
    }

    [[noreturn]] void missing(const std::string& what) const
    {
        throw MeasureError(source_ + ": missing " + what);
    }

    void start_line(long line) { line_ = line; }

    double number(const std::string& text) const
    {
        double value = 0.0;
        if (!parse_number(text, value))
            fail("cannot read '" + text + "' as a number");
        return value;
    }

    int index(const std::string& text, int count, const char* what) const
    {
        long value = 0;
        if (!parse_integer(text, value) || value < 0 || value >= count)
            fail("'" + text + "' is not a " + what + " from 0 to " + std::to_string(count - 1));
        return int(value);
    }

    void expect_fields(const std::vector<std::string>& fields, size_t count) const
    {
        if (fields.size() != count)
            fail("'" + fields[0] + "' takes " + std::to_string(count - 1) + " values, got " +
                 std::to_string(fields.size() - 1));
    }

    long line() const { return line_; }

private:
    std::string source_;
    long line_ = 0;
};

}  // namespace

Characterisation read_characterisation(std::istream& input, const std::string& source, Required required)
{
    Characterisation result;
    result.source = source;
    Reader reader(source);

    std::map<std::string, double> taps, pfd, filter;
    std::array<Points, band_count> ring;
    std::array<Points, code_count> pump;
    std::array<bool, code_count> gain_seen{}, wide_seen{};
    Points precharge, regulator, ring_noise, vset_noise, pump_noise;
    std::set<std::string> seen;
    bool corner_seen = false, fref_seen = false, vdd_seen = false, gain_vctrl_seen = false;

    const std::map<std::string, std::vector<std::string>> names = {
        {"tap", {"vacc_lo", "vmid", "vacc_hi", "vtrim_lo", "vtrim_hi", "vclamp"}},
        {"pfd", {"reset_s", "offset_s"}},
        {"filter", {"r_ohm", "c1_f", "c2_f"}},
    };
    auto named = [&](const std::string& keyword, const std::string& name) {
        const auto& list = names.at(keyword);
        if (std::find(list.begin(), list.end(), name) == list.end())
            reader.fail("unknown " + keyword + " '" + name + "'");
    };

    std::string text;
    long line_number = 0;
    while (std::getline(input, text)) {
        ++line_number;
        reader.start_line(line_number);
        const auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);

        std::istringstream split(text);
        std::vector<std::string> fields;
        for (std::string field; split >> field;)
            fields.push_back(field);
        if (fields.empty())
            continue;

        const std::string& keyword = fields[0];
        if (keyword == "corner") {
            reader.expect_fields(fields, 2);
            result.corner = fields[1];
            corner_seen   = true;
        } else if (keyword == "fref") {
            reader.expect_fields(fields, 2);
            result.fref = reader.number(fields[1]);
            fref_seen   = true;
        } else if (keyword == "vdd") {
            reader.expect_fields(fields, 2);
            result.vdd = reader.number(fields[1]);
            vdd_seen   = true;
        } else if (keyword == "gain_vctrl") {
            reader.expect_fields(fields, 2);
            result.gain_vctrl = reader.number(fields[1]);
            if (!(result.gain_vctrl > 0.0))
                reader.fail("gain_vctrl must be positive");
            gain_vctrl_seen = true;
        } else if (keyword == "tap" || keyword == "pfd" || keyword == "filter") {
            reader.expect_fields(fields, 3);
            named(keyword, fields[1]);
            const double value = reader.number(fields[2]);
            auto& table = keyword == "tap" ? taps : keyword == "pfd" ? pfd : filter;
            table[fields[1]] = value;
        } else if (keyword == "ring") {
            reader.expect_fields(fields, 4);
            const int band = reader.index(fields[1], band_count, "band");
            ring[band].x.push_back(reader.number(fields[2]));
            ring[band].y.push_back(reader.number(fields[3]));
            if (!(ring[band].y.back() > 0.0))
                reader.fail("ring frequency must be positive");
        } else if (keyword == "pump") {
            reader.expect_fields(fields, 5);
            const int code = reader.index(fields[1], code_count, "code");
            pump[code].x.push_back(reader.number(fields[2]));
            pump[code].y.push_back(reader.number(fields[3]));
            pump[code].z.push_back(reader.number(fields[4]));
        } else if (keyword == "pump_gain") {
            reader.expect_fields(fields, 3);
            const int code = reader.index(fields[1], code_count, "code");
            result.pump_gain[code] = reader.number(fields[2]);
            if (!(result.pump_gain[code] > 0.0))
                reader.fail("pump_gain must be positive");
            gain_seen[code] = true;
        } else if (keyword == "pump_wide") {
            reader.expect_fields(fields, 4);
            const int code = reader.index(fields[1], code_count, "code");
            result.pump_wide[code]  = reader.number(fields[2]);
            result.pump_break[code] = reader.number(fields[3]);
            if (!(result.pump_wide[code] > 0.0))
                reader.fail("pump_wide slope must be positive");
            if (!(result.pump_break[code] >= 0.0 && result.pump_break[code] < pump_break_max))
                reader.fail("pump_wide break must lie from 0 to " + std::to_string(pump_break_max) + " s");
            wide_seen[code] = true;
        } else if (keyword == "precharge" || keyword == "regulator") {
            reader.expect_fields(fields, 3);
            auto& points = keyword == "precharge" ? precharge : regulator;
            points.x.push_back(reader.number(fields[1]));
            points.y.push_back(reader.number(fields[2]));
        } else if (keyword == "temperature") {
            reader.expect_fields(fields, 2);
            result.temperature_c = reader.number(fields[1]);
            if (!(result.temperature_c > -273.15))
                reader.fail("temperature must lie above -273.15 C");
            result.temperature_seen = true;
        } else if (keyword == "ring_noise") {
            reader.expect_fields(fields, 4);
            const double carrier = reader.number(fields[1]);
            if (!(carrier > 0.0))
                reader.fail("ring_noise carrier must be positive");
            if (ring_noise.x.empty())
                result.ring_carrier_hz = carrier;
            else if (carrier != result.ring_carrier_hz)
                reader.fail("ring_noise carrier " + fields[1] + " differs from the first, " +
                            std::to_string(result.ring_carrier_hz) + " Hz");
            ring_noise.x.push_back(reader.number(fields[2]));
            ring_noise.y.push_back(reader.number(fields[3]));
            if (!(ring_noise.x.back() > 0.0) || !(ring_noise.y.back() > 0.0))
                reader.fail("ring_noise offset and density must be positive");
        } else if (keyword == "vset_noise" || keyword == "pump_noise") {
            reader.expect_fields(fields, 3);
            auto& points = keyword == "vset_noise" ? vset_noise : pump_noise;
            points.x.push_back(reader.number(fields[1]));
            points.y.push_back(reader.number(fields[2]));
            if (!(points.x.back() > 0.0) || !(points.y.back() > 0.0))
                reader.fail(keyword + " offset and density must be positive");
        } else if (keyword == "sigma") {
            reader.expect_fields(fields, 3);
            const double value = reader.number(fields[2]);
            if (!(value >= 0.0))
                reader.fail("sigma must not be negative");
            result.sigma[fields[1]] = value;
        } else {
            reader.fail("unknown record '" + keyword + "'");
        }

        // records that hold one value
        const bool single = keyword == "corner" || keyword == "fref" || keyword == "vdd" || keyword == "tap" ||
                            keyword == "pfd" || keyword == "filter" || keyword == "pump_gain" ||
                            keyword == "pump_wide" || keyword == "gain_vctrl" || keyword == "temperature";
        const std::string key = fields.size() == 2 ? keyword : keyword + " " + fields[1];
        if (single && !seen.insert(key).second)
            reader.fail("record '" + key + "' given twice");
    }

    // records every command needs
    if (!corner_seen) reader.missing("record 'corner'");
    if (!fref_seen)   reader.missing("record 'fref'");
    if (!vdd_seen)    reader.missing("record 'vdd'");
    for (const auto& name : names.at("tap"))
        if (!taps.count(name))
            reader.missing("record 'tap " + name + "'");
    for (int band = 0; band < band_count; ++band)
        if (ring[band].x.empty())
            reader.missing("ring points of band " + std::to_string(band) + " (at least 1)");

    result.taps = {taps["vacc_lo"], taps["vmid"], taps["vacc_hi"], taps["vtrim_lo"], taps["vtrim_hi"],
                   taps["vclamp"]};
    if (!(result.fref > 0.0))
        throw MeasureError(source + ": fref must be positive");
    try {
        for (int band = 0; band < band_count; ++band)
            result.ring[band] = RingBand(band, ring[band].x, ring[band].y, source);
    } catch (const MeasureError& error) {
        throw MeasureError(source + ": " + error.what());
    }
    if (required == Required::search)
        return result;

    // records of the loop blocks
    for (const auto& group : {"pfd", "filter"}) {
        const auto& table = std::string(group) == "pfd" ? pfd : filter;
        for (const auto& name : names.at(group))
            if (!table.count(name))
                reader.missing("record '" + std::string(group) + " " + name + "'");
    }
    // The gain decks may cover only the codes that the loop uses; a code has
    // both its gain records or neither, and at least one code has them.
    bool any_gain = false;
    for (int code = 0; code < code_count; ++code) {
        if (pump[code].x.empty())
            reader.missing("pump record of code " + std::to_string(code));
        if (gain_seen[code] && !wide_seen[code])
            reader.missing("pump_wide record of code " + std::to_string(code));
        if (wide_seen[code] && !gain_seen[code])
            reader.missing("pump_gain record of code " + std::to_string(code));
        any_gain = any_gain || gain_seen[code];
    }
    if (!any_gain)
        reader.missing("pump_gain and pump_wide records (at least one code)");
    if (!gain_vctrl_seen)       reader.missing("record 'gain_vctrl'");
    if (precharge.x.size() < 2) reader.missing("precharge points (at least 2)");
    if (regulator.x.size() < 2) reader.missing("regulator points (at least 2)");

    result.pfd_reset  = pfd["reset_s"];
    result.pfd_offset = pfd["offset_s"];
    result.r_ohm = filter["r_ohm"];
    result.c1_f  = filter["c1_f"];
    result.c2_f  = filter["c2_f"];
    if (!(result.r_ohm > 0.0) || !(result.c1_f > 0.0) || !(result.c2_f >= 0.0) || !(result.pfd_reset >= 0.0))
        throw MeasureError(source + ": filter and reset values must be positive");

    try {
        for (int code = 0; code < code_count; ++code) {
            result.pump_up[code]   = LinearCurve(pump[code].x, pump[code].y);
            result.pump_down[code] = LinearCurve(pump[code].x, pump[code].z);
            const auto& curve = result.pump_up[code];
            if (result.gain_vctrl < curve.first_x() || result.gain_vctrl > curve.last_x()) {
                char text[160];
                std::snprintf(text, sizeof text, "gain_vctrl %.4g V lies outside the pump records of code %d "
                              "(%.4g to %.4g V)", result.gain_vctrl, code, curve.first_x(), curve.last_x());
                throw MeasureError(text);
            }
        }
        result.precharge     = LinearCurve(precharge.x, precharge.y);
        result.regulator_tau = step_response_area(regulator.x, regulator.y);
        result.ring_noise    = NoiseSpectrum(ring_noise.x, ring_noise.y);
        result.vset_noise    = NoiseSpectrum(vset_noise.x, vset_noise.y);
        result.pump_noise    = NoiseSpectrum(pump_noise.x, pump_noise.y);
    } catch (const MeasureError& error) {
        throw MeasureError(source + ": " + error.what());
    }
    result.loop_blocks = true;
    return result;
}

Characterisation read_characterisation_file(const std::string& path, Required required)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open characterisation file " + path);
    return read_characterisation(file, path, required);
}

void require_jitter_records(const Characterisation& cell, double low_hz, double high_hz)
{
    auto missing = [&](const std::string& what) { throw MeasureError(cell.source + ": missing " + what); };
    if (cell.sigma.empty())
        missing("sigma records");
    if (!cell.temperature_seen)
        missing("record 'temperature'");

    const struct {
        const char* name;
        const NoiseSpectrum& spectrum;
    } records[] = {{"ring_noise", cell.ring_noise}, {"vset_noise", cell.vset_noise}, {"pump_noise", cell.pump_noise}};
    for (const auto& record : records) {
        if (record.spectrum.size() < noise_points_min)
            missing(std::string(record.name) + " records (at least " + std::to_string(noise_points_min) + ", got " +
                    std::to_string(record.spectrum.size()) + ")");
        if (record.spectrum.first_offset() > low_hz || record.spectrum.last_offset() < high_hz)
            throw MeasureError(cell.source + ": " + record.name + " offsets do not cover " +
                               std::to_string(low_hz) + " to " + std::to_string(high_hz) + " Hz");
    }
}

}  // namespace pll
