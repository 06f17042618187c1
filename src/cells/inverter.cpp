#include "inverter.hpp"

#include "devices/columns.hpp"
#include "geometry/errors.hpp"
#include "template/template.hpp"

#include <algorithm>
#include <cstdlib>

namespace wd {

namespace {

std::string um(Coord nm) { return nm_to_um(nm) + " um"; }

// Draws a shape in the lower row and its mirror in the upper row
struct Painter {
    BuiltCell& built;

    void put(const Layer& layer, const Rect& r, const std::string& net = "")
    {
        built.cell->add(layer, r);
        if (!net.empty())
            built.wiring.push_back({net, {layer, r}});
    }

    void both(const Layer& layer, const Rect& r, const std::string& net = "")
    {
        put(layer, r, net);
        put(layer, frame::mirror(r), net);
    }
};

void check_sizes(const CellSizing& s, const RuleTable& rules)
{
    using frame::least_device_width;
    if (s.wn < least_device_width)
        throw InputError(s.file, s.line_of("wn"),
                         s.name + ": wn " + um(s.wn) + " is below " + um(least_device_width) +
                             ", the least nfet_01v8_lvt width that its model bins cover");
    Coord wn_max = (frame::lvtn_hi - frame::lvtn_lo) - 2 * rules["lvtn.4b"];
    if (s.wn > wn_max)
        throw InputError(s.file, s.line_of("wn"),
                         s.name + ": wn " + um(s.wn) + " is over " + um(wn_max) +
                             ", which is what the lvtn band holds with lvtn.4b");
    if (s.wp < least_device_width)
        throw InputError(s.file, s.line_of("wp"),
                         s.name + ": wp " + um(s.wp) + " is below the least width " + um(least_device_width));
    Coord wp_max = frame::row_height - frame::nwell_lo - rules["difftap.8"];
    if (s.wp > wp_max)
        throw InputError(s.file, s.line_of("wp"),
                         s.name + ": wp " + um(s.wp) + " is over " + um(wp_max) +
                             ", which is what the n-well holds with difftap.8");
}

// Pin x of the input and the output, each on an li1 track
struct PinPlace {
    Coord input = 0;
    Coord output = 0;
    Coord output_strip = 0;
};

// The input pin goes over a source strip, where a router's mcon and met1 keep m1.2 from the
// output jumpers on the drains beside it. The output pin goes on a drain strip's li1.
bool place_pins(const Columns& cols, const RuleTable& rules, Coord width, PinPlace& pins)
{
    const Coord half = rules["licon.1"] / 2;
    const Coord m1_half = rules["ct.1"] / 2 + rules["m1.4"];
    const Coord input_slack = cols.pitch - 2 * m1_half - rules["m1.2"];
    const Coord output_slack = cols.pitch - rules["li.3"] - 2 * half;
    const Coord centre = width / 2;

    // The strip of the given parity nearest the centre whose nearest track lies within the slack
    auto nearest = [&](int first, Coord slack, Coord& strip) {
        bool found = false;
        for (int i = first; i < cols.strips(); i += 2) {
            Coord x = cols.strip(i);
            if (std::abs(frame::nearest_track_x(x) - x) <= slack &&
                (!found || std::abs(x - centre) < std::abs(strip - centre))) {
                strip = x;
                found = true;
            }
        }
        return found;
    };
    Coord input_strip = 0;
    if (!nearest(0, input_slack, input_strip) || !nearest(1, output_slack, pins.output_strip))
        return false;
    pins.input = frame::nearest_track_x(input_strip);
    pins.output = frame::nearest_track_x(pins.output_strip);
    return true;
}

}  // namespace

BuiltCell build_inverter(const CellSizing& s, const RuleTable& rules)
{
    check_sizes(s, rules);

    const int fingers_per_row = s.fingers / 2;
    Columns cols = Columns::plan(fingers_per_row, rules);
    const Coord least_width = cols.right_extent(rules);
    int sites = static_cast<int>((least_width + frame::site_width - 1) / frame::site_width);

    // The columns move right within the spare width, centred where the pins allow, and
    // the cell grows by a site where no shift puts both pins on tracks.
    const Coord leftmost = cols.first_strip;
    PinPlace pin_x_of;
    bool placed = false;
    while (sites <= frame::greatest_sites) {
        const Coord spare = frame::width_nm(sites) - least_width;
        std::vector<Coord> shifts;
        for (Coord shift = 0; shift <= spare; shift += 5)
            shifts.push_back(shift);
        std::stable_sort(shifts.begin(), shifts.end(),
                         [&](Coord a, Coord b) { return std::abs(2 * a - spare) < std::abs(2 * b - spare); });
        for (Coord shift : shifts) {
            cols.first_strip = leftmost + shift;
            placed = place_pins(cols, rules, frame::width_nm(sites), pin_x_of);
            if (placed)
                break;
        }
        if (placed)
            break;
        ++sites;
    }
    if (sites > frame::greatest_sites)
        throw InputError(s.file, s.line_of("fingers"),
                         s.name + ": " + std::to_string(s.fingers) + " fingers make the cell " +
                             std::to_string(sites) + " sites wide, over the greatest width of " +
                             std::to_string(frame::greatest_sites) + " sites");

    BuiltCell built;
    built.sizing = s;
    built.cell = std::make_unique<Cell>(s.name);
    built.sites = sites;
    built.width = frame::width_nm(sites);
    built.pins = {{"A", "INPUT", "SIGNAL"},  {"VGND", "INOUT", "GROUND"}, {"VNB", "INOUT", "GROUND"},
                  {"VPB", "INOUT", "POWER"}, {"VPWR", "INOUT", "POWER"},  {"Y", "OUTPUT", "SIGNAL"}};
    Painter paint{built};
    const Coord w = built.width;

    const Coord contact = rules["licon.1"];
    const Coord half = contact / 2;
    const Coord gate_half = cols.gate_length / 2;
    const Coord li_end = rules["li.5"];
    const Coord li_space = rules["li.3"];
    const Coord m1_side = rules["m1.4"];
    const Coord m1_end = rules["m1.5"];

    frame::draw(*built.cell, sites);
    paint.both(layer::li1, {0, -frame::vgnd_li1_half, w, frame::vgnd_li1_half}, "VGND");

    // diffusion
    const Coord x0 = cols.diff_x0(rules), x1 = cols.diff_x1(rules);
    const Coord ndiff_lo = frame::lvtn_lo + rules["lvtn.4b"];
    const Coord ndiff_hi = ndiff_lo + s.wn;
    const Coord pdiff_lo = frame::row_height - s.wp;
    const Coord pdiff_hi = frame::row_height + s.wp;
    paint.both(layer::diff, {x0, ndiff_lo, x1, ndiff_hi});
    paint.put(layer::diff, {x0, pdiff_lo, x1, pdiff_hi});

    // one poly finger per column runs through both rows
    const Coord poly_lo = ndiff_lo - rules["poly.8"];
    for (int i = 0; i < cols.count; ++i)
        paint.put(layer::poly, {cols.gate(i) - gate_half, poly_lo, cols.gate(i) + gate_half, frame::mirror_y(poly_lo)});

    // gate bands: poly strap, contacts on each finger, li1 bus
    const Coord gc_lo = frame::gate_contact_lo, gc_hi = gc_lo + contact;
    if (gc_lo - ndiff_hi < rules["licon.14"] || pdiff_lo - gc_hi < rules["licon.14"])
        throw InputError(s.file, s.line, s.name + ": the gate contact row does not keep licon.14 from the diffusion");
    const Rect strap{cols.gate(0) - half - rules["licon.8"], gc_lo - rules["licon.8a"],
                     cols.gate(cols.count - 1) + half + rules["licon.8"], gc_hi + rules["licon.8a"]};
    Rect bus{cols.gate(0) - half - li_end, gc_lo, cols.gate(cols.count - 1) + half + li_end, gc_hi + li_end};
    const Coord pin_y = frame::nearest_track_y((bus.y0 + bus.y1) / 2);
    const Coord pin_x = pin_x_of.input;
    const Rect a_pin{pin_x - half, pin_y - half, pin_x + half, pin_y + half};
    bus.x0 = std::min(bus.x0, a_pin.x0);
    bus.x1 = std::max(bus.x1, a_pin.x1);
    if (!bus.contains(a_pin))
        throw std::logic_error(s.name + ": the input pin is off the gate bus");
    const Rect npc{0, gc_lo - rules["licon.15"], w, gc_hi + rules["licon.15"]};

    const bool upper_contacts = s.gate_contacts == "both";
    auto gate_band = [&](bool upper) {
        auto at = [&](const Rect& r) { return upper ? frame::mirror(r) : r; };
        paint.put(layer::poly, at(strap));
        paint.put(layer::npc, at(npc));
        for (int i = 0; i < cols.count; ++i)
            paint.put(layer::licon, at({cols.gate(i) - half, gc_lo, cols.gate(i) + half, gc_hi}));
        paint.put(layer::li1, at(bus), "A");
    };
    gate_band(false);
    if (upper_contacts)
        gate_band(true);
    paint.put(layer::li1_pin, a_pin);
    built.cell->add_label(layer::li1_label, "A", {pin_x, pin_y});

    // nfet contacts, one per strip
    const Coord nc_lo = ((ndiff_lo + ndiff_hi) / 2 - half) / 5 * 5;
    const Coord nc_hi = nc_lo + contact;
    if (nc_lo - ndiff_lo < rules["licon.5c"] || ndiff_hi - nc_hi < rules["licon.5c"])
        throw std::logic_error(s.name + ": nfet contact enclosure");

    // Drain li1 is a bare strip, kept off the poly beside it to hold down the Miller
    // capacitance from A to Y. The output pin may sit on a pad as wide as the source
    // strips beside it leave.
    const Coord pad_half = cols.pitch - li_space - half;
    const Coord drain_li_lo = bus.y1 + li_space;

    // The met1 output strap runs low in each row, away from the VPWR rail, and keeps m1.2
    // from a router's met1 pad on the input pin below it.
    const Coord strap_height = contact + 2 * m1_side;
    const Coord strap_lo = std::max(pin_y + half + m1_end + rules["m1.2"], drain_li_lo - m1_side);
    const Coord strap_hi = strap_lo + strap_height;
    const Rect pdc_row{0, strap_lo + m1_side, 0, strap_hi - m1_side};
    if (frame::vpwr_met1_lo - strap_hi < rules["m1.2"])
        throw std::logic_error(s.name + ": the output strap meets the VPWR rail");

    std::vector<Coord> drains;
    for (int i = 0; i < cols.strips(); ++i) {
        const Coord x = cols.strip(i);
        paint.both(layer::licon, {x - half, nc_lo, x + half, nc_hi});
        auto cuts = contact_column(x, pdiff_lo + rules["licon.5c"], pdiff_hi - rules["licon.5c"], contact,
                                   rules["licon.2"]);
        if (cuts.empty())
            throw std::logic_error(s.name + ": no pfet contact fits");
        for (const auto& c : cuts)
            paint.put(layer::licon, c);

        // Each source reaches VGND through an mcon on its contact and a met1 tab to the
        // rail. Against the li1 strip alone, that takes about 75 ohm off each nfet's source.
        if (!cols.is_drain(i)) {
            paint.both(layer::li1, {x - half, 0, x + half, nc_hi + li_end}, "VGND");
            paint.both(layer::mcon, {x - half, nc_lo, x + half, nc_hi});
            paint.both(layer::met1, {x - half - m1_side, 0, x + half + m1_side, nc_hi + m1_end}, "VGND");
            Coord lo = std::min(cuts.front().y0 - li_end, frame::vpwr_li1_lo);
            Coord hi = std::max(cuts.back().y1 + li_end, frame::vpwr_li1_hi);
            paint.put(layer::li1, {x - half, lo, x + half, hi}, "VPWR");
            continue;
        }

        drains.push_back(x);
        const Rect nli{x - half, nc_lo - li_end, x + half, nc_hi + li_end};
        if (nli.width() * nli.height() < rules["li.6"])
            throw std::logic_error(s.name + ": nfet drain li1 under li.6");
        paint.both(layer::li1, nli, "Y");
        paint.both(layer::mcon, {x - half, nc_lo, x + half, nc_hi});
        paint.put(layer::li1, {x - half, drain_li_lo, x + half, frame::mirror_y(drain_li_lo)}, "Y");
        paint.both(layer::mcon, {x - half, pdc_row.y0, x + half, pdc_row.y1});
        const Rect jumper{x - half - m1_side, nc_lo - m1_end, x + half + m1_side, strap_hi};
        if (jumper.y0 - frame::vgnd_met1_half < rules["m1.2"])
            throw std::logic_error(s.name + ": output jumper too close to VGND");
        paint.both(layer::met1, jumper, "Y");
    }

    // met1 output strap across the drains in each row
    paint.both(layer::met1, {drains.front() - half - m1_end, strap_lo, drains.back() + half + m1_end, strap_hi}, "Y");

    // output pin on a drain strip at a track
    const Coord y_x = pin_x_of.output;
    Coord y_y = frame::track_y0;
    while (y_y - half < drain_li_lo)
        y_y += frame::track_y_pitch;
    const Rect y_pin{y_x - half, y_y - half, y_x + half, y_y + half};
    const Coord y_strip = pin_x_of.output_strip;
    if (!Rect{y_strip - pad_half, drain_li_lo, y_strip + pad_half, frame::row_height}.contains(y_pin))
        throw std::logic_error(s.name + ": the output pin is off its strip");
    paint.put(layer::li1, {std::min(y_pin.x0, y_strip - half), y_pin.y0, std::max(y_pin.x1, y_strip + half), y_pin.y1},
              "Y");
    paint.put(layer::li1_pin, y_pin);
    built.cell->add_label(layer::li1_label, "Y", {y_x, y_y});

    // VPWR li1 rail in pieces between the output strips, each tied up by mcons
    std::vector<std::pair<Coord, Coord>> pieces;
    Coord from = 0;
    for (Coord d : drains) {
        pieces.push_back({from, d - half - li_space});
        from = d + half + li_space;
    }
    pieces.push_back({from, w});
    // Rail mcons keep half of ct.2 to the cell edge, so that an abutting cell's mcons
    // that do the same stay clear.
    const Coord mcon_space = rules["ct.2"];
    for (auto [a, b] : pieces) {
        Coord length = b - a;
        bool on_source = false;
        for (int i = 0; i < cols.strips(); i += 2)
            on_source = on_source || (cols.strip(i) - half >= a && cols.strip(i) + half <= b);
        if (length < rules["li.1"] ||
            (!on_source && length * (frame::vpwr_li1_hi - frame::vpwr_li1_lo) < rules["li.6"]))
            continue;
        paint.put(layer::li1, {a, frame::vpwr_li1_lo, b, frame::vpwr_li1_hi}, "VPWR");
        Coord lo = std::max(a, mcon_space / 2), hi = std::min(b, w - mcon_space / 2);
        if (hi - lo < contact)
            throw std::logic_error(s.name + ": no rail mcon fits a VPWR li1 piece");
        int n = static_cast<int>((hi - lo - contact) / (contact + mcon_space)) + 1;
        Coord used = n * contact + (n - 1) * mcon_space;
        Coord start = (lo + (hi - lo - used) / 2 + 4) / 5 * 5;
        if (start + used > hi)
            start = lo;
        for (int k = 0; k < n; ++k) {
            Coord cx = start + k * (contact + mcon_space);
            paint.put(layer::mcon, {cx, frame::vpwr_li1_lo, cx + contact, frame::vpwr_li1_hi});
        }
    }

    // VGND rail mcons, one a site as in the kit, so that they meet a neighbour's above
    // or below exactly
    for (int k = 0; k < sites; ++k) {
        Coord cx = frame::track_x0 + k * frame::site_width;
        paint.both(layer::mcon, {cx - half, -half, cx + half, half});
    }

    return built;
}

}  // namespace wd
