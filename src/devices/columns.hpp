#pragma once

#include "geometry/geometry.hpp"
#include "geometry/rules.hpp"

#include <vector>

namespace wd {

// A row of poly fingers with contacted diffusion strips between them, at the tightest
// pitch that the rules allow. Strip 0 is a source, and sources alternate with drains.
struct Columns {
    int count = 0;            // poly fingers in one row
    Coord pitch = 0;          // strip to strip
    Coord first_strip = 0;    // centre of strip 0
    Coord contact = 0;        // licon size
    Coord gate_length = 0;

    static Coord least_pitch(const RuleTable& rules);
    // Strip 0 as far left as half of difftap.3 to the cell edge allows
    static Columns plan(int count, const RuleTable& rules);

    int strips() const { return count + 1; }
    Coord strip(int i) const { return first_strip + i * pitch; }
    Coord gate(int i) const { return first_strip + pitch / 2 + i * pitch; }
    bool is_drain(int i) const { return i % 2 == 1; }
    Coord diff_x0(const RuleTable& rules) const;
    Coord diff_x1(const RuleTable& rules) const;
    // Cell edge to the right of the last strip that keeps half the diffusion spacing
    Coord right_extent(const RuleTable& rules) const;
};

// Contacts of size `contact` along [y0, y1] at the tightest pitch, centred
std::vector<Rect> contact_column(Coord x, Coord y0, Coord y1, Coord contact, Coord space);

}  // namespace wd
