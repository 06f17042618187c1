#include "columns.hpp"

#include "geometry/errors.hpp"

#include <algorithm>

namespace wd {

namespace {

Coord edge_to_strip(const RuleTable& rules)
{
    return rules["difftap.3"] / 2 + rules["licon.5a"] + rules["licon.1"] / 2;
}

Columns columns_at(Coord first_strip, int fingers, const RuleTable& rules)
{
    if (fingers < 1)
        throw std::invalid_argument("a stage needs at least one finger");
    Columns c;
    c.count = (fingers + 1) / 2;
    c.lower_only_last = fingers % 2 == 1;
    c.pitch = Columns::least_pitch(rules);
    c.contact = rules["licon.1"];
    c.gate_length = rules["poly.1a"];
    c.first_strip = (first_strip + 4) / 5 * 5;

    // The lower-only finger's poly runs past the middle, beside the upper diffusion of
    // the strip to its left, so it keeps poly.4 from that diffusion's edge.
    Coord need = c.contact / 2 + rules["licon.5a"] + rules["poly.4"] + c.gate_length / 2;
    c.odd_shift = c.lower_only_last ? std::max<Coord>(0, need - c.pitch / 2) : 0;
    c.odd_shift = (c.odd_shift + 4) / 5 * 5;
    return c;
}

}  // namespace

Coord Columns::least_pitch(const RuleTable& rules)
{
    const Coord gate = rules["poly.1a"];
    Coord pitch = gate + 2 * rules["licon.11"] + rules["licon.1"];
    pitch = std::max(pitch, gate + rules["poly.2"]);
    pitch = std::max(pitch, rules["li.1"] + rules["li.3"]);
    pitch = std::max(pitch, rules["licon.1"] + rules["licon.2"]);
    pitch = std::max(pitch, rules["ct.1"] + rules["ct.2"]);
    // Gates sit half a pitch from the strips, so the pitch is kept a whole number of 10 nm.
    return (pitch + 9) / 10 * 10;
}

Columns Columns::plan(int fingers, const RuleTable& rules)
{
    Columns c = columns_at(edge_to_strip(rules), fingers, rules);

    // A neighbour's hvtp may end at the shared edge, so our first pfet gate keeps hvtp.4.
    if (c.gate(0) - c.gate_length / 2 < rules["hvtp.4"])
        throw InputError(rules.path(), 0, "the first gate cannot keep hvtp.4 from the cell edge");
    return c;
}

Columns Columns::plan_after(const Columns& left, int fingers, const RuleTable& rules)
{
    return columns_at(left.right_extent(rules) + edge_to_strip(rules), fingers, rules);
}

Coord Columns::diff_x0(const RuleTable& rules) const
{
    return strip(0) - contact / 2 - rules["licon.5a"];
}

Coord Columns::diff_x1(const RuleTable& rules) const
{
    return strip(count) + contact / 2 + rules["licon.5a"];
}

Coord Columns::upper_diff_x1(const RuleTable& rules) const
{
    return strip(full_columns()) + contact / 2 + rules["licon.5a"];
}

Coord Columns::left_extent(const RuleTable& rules) const
{
    return diff_x0(rules) - rules["difftap.3"] / 2;
}

Coord Columns::right_extent(const RuleTable& rules) const
{
    return diff_x1(rules) + rules["difftap.3"] / 2;
}

std::vector<Rect> contact_column(Coord x, Coord y0, Coord y1, Coord contact, Coord space)
{
    std::vector<Rect> cuts;
    Coord span = y1 - y0;
    if (span < contact)
        return cuts;
    int n = static_cast<int>((span - contact) / (contact + space)) + 1;
    Coord used = n * contact + (n - 1) * space;
    Coord start = (y0 + (span - used) / 2 + 4) / 5 * 5;
    if (start + used > y1)
        start = y0;
    for (int i = 0; i < n; ++i) {
        Coord y = start + i * (contact + space);
        cuts.push_back({x - contact / 2, y, x + contact / 2, y + contact});
    }
    return cuts;
}

}  // namespace wd
