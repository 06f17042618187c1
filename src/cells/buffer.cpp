#include "buffer.hpp"

#include "cells/stage.hpp"
#include "template/template.hpp"

#include <algorithm>
#include <stdexcept>

namespace wd {

namespace {

// Net between the stages
const std::string middle = "mid";

// The input pin sits on an li1 pad at the first stage's strip 0 (a source), on the track
// nearest it that keeps li.3 from the drain strip to its right and half of li.3 from the
// cell edge.
bool input_on_first_strip(const Columns& cols, const RuleTable& rules, Coord& track)
{
    const Coord half = rules["licon.1"] / 2;
    const Coord right = cols.strip(1) - half - rules["li.3"] - half;
    const Coord left = rules["li.3"] / 2 + half;
    track = frame::nearest_track_x(cols.strip(0));
    if (track > right)
        track -= frame::track_x_pitch;
    return track >= left && track <= right;
}

// The first stage's poly strap joins its fingers. In the lower band it carries the one
// poly contact of the input at strip 0, whose li1 pad reaches li.5 past the contact on
// both sides; in the upper band it is bare poly, drawn where it joins two fingers.
GateStrap first_gate_strap(const Drawing& d, const Stage& first, bool upper, Coord input_x)
{
    GateStrap strap = output_gate_strap(d, first, upper, "A");
    const Coord half = d.rules["licon.1"] / 2;
    strap.bus_x0 = strap.bus_x1 = 0;
    if (upper) {
        if (strap.contacts.size() < 2)
            strap.x0 = strap.x1 = 0;
        strap.contacts.clear();
        return strap;
    }
    const Coord x = first.cols.strip(0);
    strap.x0 = x - half - d.rules["licon.8"];
    strap.contacts.assign(1, x);
    strap.bus_x0 = std::min(x - half - d.rules["li.5"], input_x - half);
    strap.bus_x1 = std::max(x + half + d.rules["li.5"], input_x + half);
    if (strap.bus_x0 < d.rules["li.3"] / 2 || strap.bus_x1 + d.rules["li.3"] > first.cols.strip(1) - half)
        throw std::logic_error("the input pad meets the cell edge or the first drain strip");
    return strap;
}

// The output stage's gate bus reaches left to the first stage's first drain strip that
// runs through the band, so the first stage drives the output gates on li1.
GateStrap middle_gate_strap(const Drawing& d, const Stage& first, const Stage& output, bool upper)
{
    GateStrap strap = output_gate_strap(d, output, upper, middle);
    const Coord half = d.rules["licon.1"] / 2;
    if (!upper || first.cols.upper_strip(1))
        strap.bus_x0 = first.cols.strip(1) - half;
    return strap;
}

}  // namespace

BuiltCell build_buffer(const CellSizing& s, const RuleTable& rules)
{
    Stage::check(s, s.first, "first.", rules);
    Stage::check(s, s.output(), "", rules);
    Stage first = Stage::plan(s.first, Columns::plan(s.first.fingers, rules), rules);
    Stage output = Stage::plan(s.output(), Columns::plan_after(first.cols, s.fingers, rules), rules);

    // Both stages move together; the output pin goes on the drain strip nearest the
    // middle of the output stage.
    const Coord first_left = first.cols.first_strip, output_left = output.cols.first_strip;
    Coord input_x = 0, output_strip = 0, output_x = 0;
    auto place = [&](Coord shift, int) {
        first.move_to(first_left + shift, rules);
        output.move_to(output_left + shift, rules);
        const Coord centre = (output.cols.strip(0) + output.cols.strip(output.cols.count)) / 2;
        return input_on_first_strip(first.cols, rules, input_x) &&
               pin_on_strip(output.cols, 1, output_pin_slack(output.cols, rules), centre, output_strip, output_x);
    };
    BuiltCell built = start_cell(s, fit_sites(s, output.cols.right_extent(rules), place));
    Drawing d(built, rules);
    const GateStrap first_upper = first_gate_strap(d, first, true, input_x);
    draw_devices(d, first, first_upper.x1 > first_upper.x0);
    draw_devices(d, output, s.gate_contacts == "both");

    draw_gate_band(d, false, {first_gate_strap(d, first, false, input_x), middle_gate_strap(d, first, output, false)});
    std::vector<GateStrap> upper{first_upper};
    if (s.gate_contacts == "both")
        upper.push_back(middle_gate_strap(d, first, output, true));
    draw_gate_band(d, true, upper);
    draw_input_pin(d, input_x, "A");

    draw_sources(d, first);
    draw_sources(d, output);
    draw_first_drains(d, first, middle, s.gate_contacts == "both");
    draw_output_drains(d, output, "X");
    draw_output_pin(d, output_strip, output_x, "X");
    draw_rails(d, {&first, &output});
    return built;
}

}  // namespace wd
