// ---------------------------------------------------------------------------
// phase.cpp    divider phase error and lock count
// ---------------------------------------------------------------------------
#include "phase.hpp"

#include "edges.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace pll {

namespace {

double nearest_edge(const std::vector<double>& edges, double time)
{
    auto after = std::lower_bound(edges.begin(), edges.end(), time);
    if (after == edges.end())
        return edges.back();
    if (after == edges.begin())
        return *after;

    auto before = after - 1;
    return (time - *before) <= (*after - time) ? *before : *after;
}

}  // namespace

PhaseResult measure_phase(const std::vector<double>& reference_edges,
                          const std::vector<double>& divider_edges,
                          double tolerance, double record_start, double record_end)
{
    if (reference_edges.size() < 2)
        throw MeasureError("too few reference edges: found " +
                           std::to_string(reference_edges.size()) + ", need at least 2");
    if (divider_edges.empty())
        throw MeasureError("no divider edges found");
    if (!(tolerance >= 0.0))
        throw MeasureError("phase tolerance must not be negative");

    PhaseResult result;
    result.reference_period = measure_frequency(reference_edges).period;
    const double half_period = 0.5 * result.reference_period;

    // pair each reference edge
    for (double reference_time : reference_edges) {
        // Skip an edge within half a period of either end of the record, because
        // its divider edge may not have been written yet.
        if (reference_time - half_period < record_start || reference_time + half_period > record_end)
            continue;

        PhaseCycle cycle;
        cycle.reference_time = reference_time;
        cycle.error          = nearest_edge(divider_edges, reference_time) - reference_time;
        cycle.paired         = std::fabs(cycle.error) <= half_period;
        result.cycles.push_back(cycle);
    }

    if (result.cycles.empty())
        throw MeasureError("no reference edge lies half a period inside the record");

    // peak and final error
    const PhaseCycle* last_paired = nullptr;
    for (const auto& cycle : result.cycles) {
        if (!cycle.paired)
            continue;
        ++result.pairs;
        last_paired = &cycle;
        if (std::fabs(cycle.error) > std::fabs(result.peak_error))
            result.peak_error = cycle.error;
    }
    if (last_paired == nullptr)
        throw MeasureError("no divider edge within half a reference period of any reference edge");
    result.final_error = last_paired->error;

    // final run inside tolerance
    for (auto cycle = result.cycles.rbegin(); cycle != result.cycles.rend(); ++cycle) {
        if (!cycle->paired || std::fabs(cycle->error) > tolerance)
            break;
        ++result.lock_cycles;
        result.settle_time = cycle->reference_time;
    }
    result.settled = result.lock_cycles > 0;
    return result;
}

}  // namespace pll
