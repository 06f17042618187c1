#include "maxcap.hpp"

#include <algorithm>
#include <stdexcept>
#include <string>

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

std::vector<LoadPoint> slower_transitions(const LibertyTable& rise, const LibertyTable& fall, std::size_t row)
{
    if (row >= rise.values.size() || row >= fall.values.size())
        throw std::invalid_argument("the tables have no row " + std::to_string(row));
    const auto& up = rise.values[row];
    const auto& down = fall.values[row];
    if (up.size() != rise.index_2.size() || down.size() != rise.index_2.size() ||
        !same_index(rise.index_2, fall.index_2))
        throw std::invalid_argument("the rise and fall tables are not on one load index");
    std::vector<LoadPoint> points;
    for (std::size_t j = 0; j < rise.index_2.size(); ++j)
        points.push_back({rise.index_2[j], std::max(up[j], down[j])});
    return points;
}

double table_crossing(const LibertyTable& rise, const LibertyTable& fall, std::size_t row, double target)
{
    return estimate_crossing(slower_transitions(rise, fall, row), target);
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
