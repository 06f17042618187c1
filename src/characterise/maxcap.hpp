#pragma once

#include "liberty/liberty.hpp"

#include <cstddef>
#include <optional>
#include <vector>

namespace wd {

// max_capacitance is the load at which the slower output transition reaches the library's
// max_transition with the sharpest input of index_1, as the kit sets it. A slower input is
// already bounded by max_transition on the pin that drives it.
constexpr double max_transition_ns = 1.5;
constexpr std::size_t max_capacitance_row = 0;

// An output transition (the slower of rise and fall) at one load
struct LoadPoint {
    double load = 0;
    double transition = 0;
};

// The load where the transition reaches `target`, interpolated between neighbouring
// points that bracket it and lie no more than `max_ratio` apart in load. The points may
// come in any order.
std::optional<double> bracketed_crossing(std::vector<LoadPoint> points, double target, double max_ratio);

// A first guess of that load from any points: interpolated where they bracket the
// target, else extrapolated from the two nearest.
double estimate_crossing(std::vector<LoadPoint> points, double target);

// The slower of rise and fall transition against load on one row of index_1
std::vector<LoadPoint> slower_transitions(const LibertyTable& rise, const LibertyTable& fall, std::size_t row);

// Where a row of the tables reaches `target`: interpolated between the loads that bracket
// it, else extrapolated past the grid
double table_crossing(const LibertyTable& rise, const LibertyTable& fall, std::size_t row, double target);

// Loads spread around a guess, for the next sweep
std::vector<double> trial_loads(double estimate, const std::vector<double>& factors);

}  // namespace wd
