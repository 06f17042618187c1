#pragma once

#include <optional>
#include <vector>

namespace wd {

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

// Loads spread around a guess, for the next sweep
std::vector<double> trial_loads(double estimate, const std::vector<double>& factors);

}  // namespace wd
