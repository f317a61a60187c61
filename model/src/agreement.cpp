// ---------------------------------------------------------------------------
// agreement.cpp    model against transistor phase-error agreement
// ---------------------------------------------------------------------------
#include "agreement.hpp"

#include "measure_error.hpp"
#include "numbers.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace pll {

PhaseSeries read_phase_series(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open series file");

    PhaseSeries series;
    series.source = path;
    std::string line;
    long number = 0;
    while (std::getline(file, line)) {
        ++number;
        const auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;

        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (fields.size() != 2)
            throw MeasureError(where + "expected 't_ref error', found " + std::to_string(fields.size()) +
                               " fields");

        double time = 0.0, error = 0.0;
        if (!parse_number(fields[0], time))
            throw MeasureError(where + "cannot read '" + fields[0] + "' as a number");
        if (!parse_number(fields[1], error))
            throw MeasureError(where + "cannot read '" + fields[1] + "' as a number");
        if (!series.times.empty() && time <= series.times.back())
            throw MeasureError(where + "reference time does not increase");
        series.times.push_back(time);
        series.errors.push_back(error);
    }

    if (series.errors.empty())
        throw MeasureError(path + ": no cycles in series file");
    return series;
}

AgreementResult phase_agreement(const std::vector<double>& model_errors,
                                const std::vector<double>& transistor_errors,
                                double step, double share)
{
    if (!(std::isfinite(step) && step != 0.0))
        throw MeasureError("the step must be a non-zero number of seconds");
    if (!(share > 0.0 && share < 1.0))
        throw MeasureError("the share of the step must lie between 0 and 1");

    const double floor = share * std::fabs(step);
    AgreementResult result;
    result.worst_cycle = -1;
    double worst = -1.0;
    for (size_t k = 0; k < transistor_errors.size(); ++k) {
        const double transistor = transistor_errors[k];
        if (std::fabs(transistor) < floor)
            continue;

        // A cycle the model did not reach cannot be compared, so it fails.
        if (k >= model_errors.size())
            throw MeasureError("model series ends at cycle " + std::to_string(model_errors.size()) +
                               ", before transistor cycle " + std::to_string(k) + " with " +
                               std::to_string(std::lround(transistor * 1e12)) + " ps");

        const double share_pct = 100.0 * std::fabs(model_errors[k] - transistor) / std::fabs(transistor);
        ++result.compared;
        if (share_pct > worst) {
            worst              = share_pct;
            result.worst_cycle = long(k);
        }
    }

    if (result.compared == 0)
        throw MeasureError("no transistor cycle reaches " + std::to_string(std::lround(floor * 1e12)) +
                           " ps, so nothing is compared");
    result.error_pct = worst;
    return result;
}

}  // namespace pll
