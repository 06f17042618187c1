#include "inverter.hpp"

#include "cells/stage.hpp"
#include "template/template.hpp"

#include <algorithm>

namespace wd {

BuiltCell build_inverter(const CellSizing& s, const RuleTable& rules)
{
    Stage::check(s, s.output(), "", rules);
    Stage stage = Stage::plan(s.output(), Columns::plan(s.fingers, rules), rules);

    // The input pin goes over a source strip and the output pin on a drain strip, each
    // nearest the middle of the cell.
    const Coord leftmost = stage.cols.first_strip;
    Coord input_strip = 0, input_x = 0, output_strip = 0, output_x = 0;
    auto place = [&](Coord shift, int sites) {
        stage.move_to(leftmost + shift, rules);
        const Coord centre = frame::width_nm(sites) / 2;
        return pin_on_strip(stage.cols, 0, input_pin_slack(stage.cols, rules), centre, input_strip, input_x) &&
               pin_on_strip(stage.cols, 1, output_pin_slack(stage.cols, rules), centre, output_strip, output_x);
    };
    BuiltCell built = start_cell(s, fit_sites(s, stage.cols.right_extent(rules), place));
    Drawing d(built, rules);
    draw_devices(d, stage, s.gate_contacts == "both");

    // gate bands; the lower bus reaches the input pin
    const Coord half = rules["licon.1"] / 2;
    GateStrap lower = output_gate_strap(d, stage, false, "A");
    lower.bus_x0 = std::min(lower.bus_x0, input_x - half);
    lower.bus_x1 = std::max(lower.bus_x1, input_x + half);
    draw_gate_band(d, false, {lower});
    if (s.gate_contacts == "both")
        draw_gate_band(d, true, {output_gate_strap(d, stage, true, "A")});
    draw_input_pin(d, input_x, "A");
    draw_input_pad(d, stage.cols, input_strip, input_x, "A");

    draw_sources(d, stage);
    draw_output_drains(d, stage, "Y");
    draw_output_pin(d, output_strip, output_x, "Y");
    draw_rails(d, {&stage});
    return built;
}

}  // namespace wd
