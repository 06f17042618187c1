#pragma once

#include "geometry/geometry.hpp"
#include "geometry/rules.hpp"

#include <vector>

namespace wd {

// A row of poly fingers with contacted diffusion strips between them, at the tightest
// pitch that the rules allow. Strip 0 is a source, and sources alternate with drains.
// Each column holds a finger in both rows. An odd finger count leaves the last column
// with its lower finger only, and that column moves right by odd_shift so that its poly
// end keeps poly.4 from the diffusion of the full columns above the middle.
struct Columns {
    int count = 0;                 // columns
    bool lower_only_last = false;  // odd finger count
    Coord pitch = 0;               // strip to strip
    Coord first_strip = 0;         // centre of strip 0
    Coord odd_shift = 0;
    Coord contact = 0;             // licon size
    Coord gate_length = 0;

    static Coord least_pitch(const RuleTable& rules);
    // Strip 0 as far left as half of difftap.3 to the cell edge allows
    static Columns plan(int fingers, const RuleTable& rules);
    // Strip 0 a diffusion spacing right of the diffusion of another stage
    static Columns plan_after(const Columns& left, int fingers, const RuleTable& rules);

    int fingers() const { return 2 * count - (lower_only_last ? 1 : 0); }
    int full_columns() const { return count - (lower_only_last ? 1 : 0); }
    int strips() const { return count + 1; }
    Coord strip(int i) const { return first_strip + i * pitch + (shifted_strip(i) ? odd_shift : 0); }
    Coord gate(int i) const { return first_strip + pitch / 2 + i * pitch + (shifted_gate(i) ? odd_shift : 0); }
    bool is_drain(int i) const { return i % 2 == 1; }
    bool upper_gate(int i) const { return i < full_columns(); }
    bool upper_strip(int i) const { return full_columns() > 0 && i <= full_columns(); }

    // Diffusion edges, lower row and upper row
    Coord diff_x0(const RuleTable& rules) const;
    Coord diff_x1(const RuleTable& rules) const;
    Coord upper_diff_x1(const RuleTable& rules) const;
    // Edge to the left of strip 0 and to the right of the last strip that keeps half the
    // diffusion spacing
    Coord left_extent(const RuleTable& rules) const;
    Coord right_extent(const RuleTable& rules) const;

private:
    bool shifted_strip(int i) const { return lower_only_last && i == count; }
    bool shifted_gate(int i) const { return lower_only_last && i == count - 1; }
};

// Contacts of size `contact` along [y0, y1] at the tightest pitch, centred
std::vector<Rect> contact_column(Coord x, Coord y0, Coord y1, Coord contact, Coord space);

}  // namespace wd
