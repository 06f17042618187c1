#include "maxcap.hpp"

#include <algorithm>
#include <stdexcept>

namespace wd {

namespace {

void sort_by_load(std::vector<LoadPoint>& points)
{
    std::sort(points.begin(), points.end(), [](const LoadPoint& a, const LoadPoint& b) { return a.load < b.load; });
}

double between(const LoadPoint& a, const LoadPoint& b, double target)
{
    if (b.transition == a.transition)
        throw std::invalid_argument("two loads give the same transition");
    return a.load + (target - a.transition) * (b.load - a.load) / (b.transition - a.transition);
}

}  // namespace

std::optional<double> bracketed_crossing(std::vector<LoadPoint> points, double target, double max_ratio)
{
    sort_by_load(points);
    for (std::size_t k = 0; k + 1 < points.size(); ++k) {
        const LoadPoint& a = points[k];
        const LoadPoint& b = points[k + 1];
        if (a.transition <= target && b.transition > target)
            return b.load <= a.load * max_ratio ? std::optional<double>(between(a, b, target)) : std::nullopt;
    }
    return std::nullopt;
}

double estimate_crossing(std::vector<LoadPoint> points, double target)
{
    if (points.size() < 2)
        throw std::invalid_argument("a crossing needs at least two loads");
    sort_by_load(points);
    for (std::size_t k = 0; k + 1 < points.size(); ++k)
        if (points[k].transition <= target && points[k + 1].transition > target)
            return between(points[k], points[k + 1], target);

    const bool above = points.front().transition > target;
    const LoadPoint& a = above ? points[0] : points[points.size() - 2];
    const LoadPoint& b = above ? points[1] : points.back();
    double load = b.transition > a.transition ? between(a, b, target) : 0;
    // a flat or falling end gives no slope to follow, so step a factor of two instead
    if (!(load > 0))
        load = above ? points.front().load / 2 : points.back().load * 2;
    return load;
}

std::vector<double> trial_loads(double estimate, const std::vector<double>& factors)
{
    if (!(estimate > 0))
        throw std::invalid_argument("the estimated load must be positive");
    std::vector<double> loads;
    for (double f : factors)
        loads.push_back(estimate * f);
    return loads;
}

}  // namespace wd
