// ---------------------------------------------------------------------------
// bands.cpp    oscillator band table figures
// ---------------------------------------------------------------------------
#include "bands.hpp"

#include "measure_error.hpp"
#include "numbers.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>

namespace pll {

double Band::bottom() const { return std::min(f_low, f_high); }
double Band::top() const { return std::max(f_low, f_high); }

std::vector<Band> parse_band_table(std::istream& input, const std::string& source)
{
    std::vector<Band> bands;
    std::string line;
    long line_number = 0;

    while (std::getline(input, line)) {
        ++line_number;
        const auto comment = line.find('#');
        if (comment != std::string::npos)
            line.erase(comment);

        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        if (fields.empty())
            continue;

        const std::string where = source + ":" + std::to_string(line_number) + ": ";
        if (fields.size() != 5)
            throw MeasureError(where + "expected 'band v_lo v_hi f_lo_hz f_hi_hz', found " +
                               std::to_string(fields.size()) + " fields");

        Band band;
        double* values[] = {&band.v_low, &band.v_high, &band.f_low, &band.f_high};
        if (!parse_integer(fields[0], band.number))
            throw MeasureError(where + "cannot read band number '" + fields[0] + "'");
        for (size_t i = 0; i < 4; ++i)
            if (!parse_number(fields[i + 1], *values[i]))
                throw MeasureError(where + "cannot read '" + fields[i + 1] + "' as a number");
        if (!(band.v_high > band.v_low))
            throw MeasureError(where + "v_hi must be above v_lo");

        bands.push_back(band);
    }
    return bands;
}

std::vector<Band> read_band_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");
    return parse_band_table(file, path);
}

double overlap_percent(const Band& first, const Band& second)
{
    for (const Band* band : {&first, &second})
        if (!(band->top() > band->bottom()))
            throw MeasureError("band " + std::to_string(band->number) + " has no frequency range (f_lo = f_hi)");

    const double overlap  = std::min(first.top(), second.top()) - std::max(first.bottom(), second.bottom());
    const double narrower = std::min(first.top() - first.bottom(), second.top() - second.bottom());
    return 100.0 * overlap / narrower;
}

BandFigures band_figures(std::vector<Band> bands)
{
    if (bands.size() < 2)
        throw MeasureError("band table needs at least 2 bands, found " + std::to_string(bands.size()));

    std::sort(bands.begin(), bands.end(),
              [](const Band& a, const Band& b) { return a.number < b.number; });
    for (size_t i = 1; i < bands.size(); ++i)
        if (bands[i].number == bands[i - 1].number)
            throw MeasureError("band " + std::to_string(bands[i].number) + " is listed twice");

    BandFigures figures;

    // gain per band
    figures.kvco_max = figures.kvco_min = bands.front().kvco();
    for (const auto& band : bands) {
        figures.kvco_max = std::max(figures.kvco_max, band.kvco());
        figures.kvco_min = std::min(figures.kvco_min, band.kvco());
    }

    // least overlap of neighbours
    figures.overlap_pct = overlap_percent(bands[0], bands[1]);
    for (size_t i = 2; i < bands.size(); ++i)
        figures.overlap_pct = std::min(figures.overlap_pct, overlap_percent(bands[i - 1], bands[i]));

    // widest contiguous cover
    std::vector<Band> by_bottom = bands;
    std::sort(by_bottom.begin(), by_bottom.end(),
              [](const Band& a, const Band& b) { return a.bottom() < b.bottom(); });
    double stretch_low  = by_bottom.front().bottom();
    double stretch_high = by_bottom.front().top();
    figures.cover_low   = stretch_low;
    figures.cover_high  = stretch_high;
    for (const auto& band : by_bottom) {
        if (band.bottom() > stretch_high) {
            stretch_low  = band.bottom();
            stretch_high = band.top();
        } else {
            stretch_high = std::max(stretch_high, band.top());
        }
        if (stretch_high - stretch_low > figures.cover_high - figures.cover_low) {
            figures.cover_low  = stretch_low;
            figures.cover_high = stretch_high;
        }
    }
    return figures;
}

}  // namespace pll
