#pragma once

#include "cells/built_cell.hpp"
#include "devices/columns.hpp"
#include "geometry/rules.hpp"

#include <algorithm>
#include <functional>
#include <string>
#include <vector>

namespace wd {

// Draws a shape in the lower row and its mirror in the upper row
struct Painter {
    BuiltCell& built;

    void put(const Layer& layer, const Rect& r, const std::string& net = "");
    void both(const Layer& layer, const Rect& r, const std::string& net = "");
    // Lower row only, or both rows
    void rows(bool upper, const Layer& layer, const Rect& r, const std::string& net = "");
    // Either row, each where asked
    void in_rows(bool lower, bool upper, const Layer& layer, const Rect& r, const std::string& net = "");
};

// Heights shared by every stage of a cell: the poly contact row and li1 bus of the
// lower gate band, the input pin track, where output drain li1 starts and the met1
// output strap. The upper row mirrors them.
struct Bands {
    Coord contact_lo = 0, contact_hi = 0;
    Coord bus_lo = 0, bus_hi = 0;
    Coord pin_y = 0;
    Coord drain_li_lo = 0;
    Coord strap_lo = 0, strap_hi = 0;

    static Bands plan(const RuleTable& rules);
};

// One stage: its columns, the heights of its diffusion and contacts, and the pfet
// contact cuts of each strip
struct Stage {
    StageSizing size;
    Columns cols;
    Coord ndiff_lo = 0, ndiff_hi = 0;
    Coord pdiff_lo = 0;
    Coord nfet_contact_lo = 0, nfet_contact_hi = 0;
    std::vector<std::vector<Rect>> pfet_cuts;

    // Refuses widths that the bands cannot hold, naming the sizing file's line
    static void check(const CellSizing& cell, const StageSizing& size, const std::string& prefix,
                      const RuleTable& rules);
    static Stage plan(const StageSizing& size, const Columns& cols, const RuleTable& rules);
    void move_to(Coord first_strip, const RuleTable& rules);
    std::vector<Coord> strips(bool drains) const;

    // Column c holds finger 2c in the lower row and 2c + 1 in the upper one, and the
    // fingers from size.nfets up have no nfet, so the nfets of a band fill its leftmost
    // columns, never more than the band has.
    int nfet_columns(bool upper) const
    {
        return upper ? std::min(size.nfets / 2, cols.full_columns()) : std::min((size.nfets + 1) / 2, cols.count);
    }
    bool nfet_gate(int column, bool upper) const { return column < nfet_columns(upper); }
    bool nfet_strip(int i, bool upper) const { return nfet_columns(upper) > 0 && i <= nfet_columns(upper); }
    Coord ndiff_x1(bool upper, const RuleTable& rules) const;
};

// Poly strap in one gate band, its poly contacts and its li1 bus
struct GateStrap {
    Coord x0 = 0, x1 = 0;
    std::vector<Coord> contacts;
    Coord bus_x0 = 0, bus_x1 = 0;  // no bus where equal
    std::string net;
};

struct Drawing {
    BuiltCell& built;
    const RuleTable& rules;
    Painter paint;
    Bands bands;

    Drawing(BuiltCell& cell, const RuleTable& table)
        : built(cell), rules(table), paint{cell}, bands(Bands::plan(table))
    {
    }
};

// An empty cell of the given width with its frame, the VGND li1 rails and the pins in
// the kit's port order
BuiltCell start_cell(const CellSizing& s, int sites);

// Cell width and column shift: the columns move right within the spare width, centred
// first, and the cell grows by a site where no shift lets `place` put the pins on tracks.
int fit_sites(const CellSizing& s, Coord least_width, const std::function<bool(Coord shift, int sites)>& place);

// Nearest li1 track x to a strip of the given parity, within the slack, nearest the
// centre; false where none is
bool pin_on_strip(const Columns& cols, int parity, Coord slack, Coord centre, Coord& strip, Coord& track);
Coord input_pin_slack(const Columns& cols, const RuleTable& rules);
Coord output_pin_slack(const Columns& cols, const RuleTable& rules);

// Diffusion and poly; upper_strap tells whether a poly strap joins the fingers in the
// upper gate band
void draw_devices(Drawing& d, const Stage& stage, bool upper_strap);
GateStrap output_gate_strap(const Drawing& d, const Stage& stage, bool upper, const std::string& net);
void draw_gate_band(Drawing& d, bool upper, const std::vector<GateStrap>& straps);
void draw_sources(Drawing& d, const Stage& stage);
// Output drains with met1 jumpers to the strap, and the li1 that crosses the VPWR rail
void draw_output_drains(Drawing& d, const Stage& stage, const std::string& net);
// Drains of a first stage: li1 strips that cross the gate bands and the VPWR rail. A
// drain without an nfet in a band starts its li1 at the band's bus, where it has one.
void draw_first_drains(Drawing& d, const Stage& stage, const std::string& net, bool upper_bus);
void draw_input_pin(Drawing& d, Coord x, const std::string& net);
void draw_input_pad(Drawing& d, const Columns& cols, Coord strip, Coord x, const std::string& net);
void draw_output_pin(Drawing& d, Coord strip, Coord x, const std::string& net);
// VPWR li1 rail in pieces between the drain strips, and the rail mcons
void draw_rails(Drawing& d, const std::vector<const Stage*>& stages);

}  // namespace wd
