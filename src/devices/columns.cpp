#include "columns.hpp"

#include "geometry/errors.hpp"

#include <algorithm>

namespace wd {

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

Columns Columns::plan(int count, const RuleTable& rules)
{
    Columns c;
    c.count = count;
    c.pitch = least_pitch(rules);
    c.contact = rules["licon.1"];
    c.gate_length = rules["poly.1a"];

    // Half of difftap.3 to the cell edge, so that any neighbour keeping the same can abut.
    Coord edge = rules["difftap.3"] / 2;
    c.first_strip = edge + rules["licon.5a"] + c.contact / 2;
    c.first_strip = (c.first_strip + 4) / 5 * 5;

    // A neighbour's hvtp may end at the shared edge, so our first pfet gate keeps hvtp.4.
    if (c.gate(0) - c.gate_length / 2 < rules["hvtp.4"])
        throw InputError(rules.path(), 0, "the first gate cannot keep hvtp.4 from the cell edge");
    return c;
}

Coord Columns::diff_x0(const RuleTable& rules) const
{
    return strip(0) - contact / 2 - rules["licon.5a"];
}

Coord Columns::diff_x1(const RuleTable& rules) const
{
    return strip(count) + contact / 2 + rules["licon.5a"];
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
