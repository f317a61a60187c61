// ---------------------------------------------------------------------------
// waveform.hpp    ngspice wrdata waveform reader
// ---------------------------------------------------------------------------
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace pll {

struct Waveform {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
    double start() const { return time().front(); }
    double end() const { return time().back(); }
};

Waveform parse_waveform(std::istream& input, const std::string& source);
Waveform read_waveform(const std::string& path);

}  // namespace pll
