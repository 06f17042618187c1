#include "stage.hpp"

#include "geometry/errors.hpp"
#include "template/template.hpp"

#include <algorithm>
#include <cstdlib>

namespace wd {

namespace {

std::string um(Coord nm) { return nm_to_um(nm) + " um"; }

Rect at_row(bool upper, const Rect& r) { return upper ? frame::mirror(r) : r; }

// met1 tab from the VPWR rail along a pfet source strip's li1 toward each gate band,
// m1.2 clear of the output strap, with mcons stacked in the li1 below the rail mcons.
// Where no mcon fits there, the rail mcons alone tie the strip and no tab is drawn.
void draw_source_tabs(Drawing& d, Coord x, Coord li_lo, Coord li_hi, bool upper)
{
    const auto& rules = d.rules;
    const Coord half = rules["ct.1"] / 2, m1_side = rules["m1.4"], m1_end = rules["m1.5"];
    const Coord floor = d.bands.strap_hi + rules["m1.2"];
    const Coord ceiling = frame::vpwr_li1_lo - rules["ct.2"];
    for (bool row : {false, true}) {
        if (row && !upper)
            continue;
        const Coord li_bottom = row ? frame::mirror_y(li_hi) : li_lo;
        auto cuts = contact_column(x, std::max(floor + m1_end, li_bottom), ceiling, rules["ct.1"], rules["ct.2"]);
        if (cuts.empty())
            continue;
        for (const auto& cut : cuts)
            d.paint.put(layer::mcon, at_row(row, cut));
        const Coord tab_lo = std::min(std::max(floor, li_bottom), cuts.front().y0 - m1_end);
        const Rect tab{x - half - m1_side, tab_lo, x + half + m1_side, frame::row_height};
        d.paint.put(layer::met1, at_row(row, tab), "VPWR");
    }
}

// nfet contact and pfet contact column of one strip
void draw_strip_contacts(Drawing& d, const Stage& stage, int i)
{
    const Coord half = d.rules["licon.1"] / 2;
    const Coord x = stage.cols.strip(i);
    const Rect nfet{x - half, stage.nfet_contact_lo, x + half, stage.nfet_contact_hi};
    d.paint.in_rows(stage.nfet_strip(i, false), stage.nfet_strip(i, true), layer::licon, nfet);
    for (const auto& c : stage.pfet_cuts[i])
        d.paint.put(layer::licon, c);
}

}  // namespace

void Painter::put(const Layer& layer, const Rect& r, const std::string& net)
{
    built.cell->add(layer, r);
    if (!net.empty())
        built.wiring.push_back({net, {layer, r}});
}

void Painter::both(const Layer& layer, const Rect& r, const std::string& net)
{
    put(layer, r, net);
    put(layer, frame::mirror(r), net);
}

void Painter::rows(bool upper, const Layer& layer, const Rect& r, const std::string& net)
{
    if (upper)
        both(layer, r, net);
    else
        put(layer, r, net);
}

void Painter::in_rows(bool lower, bool upper, const Layer& layer, const Rect& r, const std::string& net)
{
    if (lower)
        put(layer, r, net);
    if (upper)
        put(layer, frame::mirror(r), net);
}

Bands Bands::plan(const RuleTable& rules)
{
    const Coord contact = rules["licon.1"];
    const Coord m1_side = rules["m1.4"];
    Bands b;
    b.contact_lo = frame::gate_contact_lo;
    b.contact_hi = b.contact_lo + contact;
    b.bus_lo = b.contact_lo;
    b.bus_hi = b.contact_hi + rules["li.5"];
    b.pin_y = frame::nearest_track_y((b.bus_lo + b.bus_hi) / 2);
    if (b.pin_y - contact / 2 < b.bus_lo || b.pin_y + contact / 2 > b.bus_hi)
        throw std::logic_error("the input pin track is off the gate bus");

    // Output drain li1 starts above the bus. The met1 output strap runs low in each row,
    // away from the VPWR rail, and keeps m1.2 from a router's met1 pad on the input pin.
    b.drain_li_lo = b.bus_hi + rules["li.3"];
    b.strap_lo = std::max(b.pin_y + contact / 2 + rules["m1.5"] + rules["m1.2"], b.drain_li_lo - m1_side);
    b.strap_hi = b.strap_lo + contact + 2 * m1_side;
    if (frame::vpwr_met1_lo - b.strap_hi < rules["m1.2"])
        throw std::logic_error("the output strap meets the VPWR rail");
    return b;
}

void Stage::check(const CellSizing& s, const StageSizing& size, const std::string& prefix, const RuleTable& rules)
{
    using frame::least_device_width;
    const long wn_line = s.line_of(prefix + "wn"), wp_line = s.line_of(prefix + "wp");
    const std::string wn = s.name + ": " + prefix + "wn " + um(size.wn);
    const std::string wp = s.name + ": " + prefix + "wp " + um(size.wp);
    if (size.wn < least_device_width)
        throw InputError(s.file, wn_line,
                         wn + " is below " + um(least_device_width) +
                             ", the least nfet_01v8_lvt width that its model bins cover");
    Coord wn_max = (frame::lvtn_hi - frame::lvtn_lo) - 2 * rules["lvtn.4b"];
    if (size.wn > wn_max)
        throw InputError(s.file, wn_line,
                         wn + " is over " + um(wn_max) + ", which is what the lvtn band holds with lvtn.4b");
    if (size.wp < least_device_width)
        throw InputError(s.file, wp_line, wp + " is below the least width " + um(least_device_width));
    Coord wp_max = frame::row_height - frame::nwell_lo - rules["difftap.8"];
    if (size.wp > wp_max)
        throw InputError(s.file, wp_line,
                         wp + " is over " + um(wp_max) + ", which is what the n-well holds with difftap.8");

    // The gate contact row keeps licon.14 from both diffusions, and the lowest pfet
    // contact's li1 keeps li.3 from the gate bus.
    const Bands bands = Bands::plan(rules);
    const Coord ndiff_hi = frame::lvtn_lo + rules["lvtn.4b"] + size.wn;
    if (bands.contact_lo - ndiff_hi < rules["licon.14"])
        throw InputError(s.file, wn_line, wn + " leaves the gate contact row closer than licon.14 to the nfet");
    if (frame::row_height - size.wp - bands.contact_hi < rules["licon.14"])
        throw InputError(s.file, wp_line, wp + " leaves the gate contact row closer than licon.14 to the pfet");
    Coord li_max = frame::row_height - (bands.drain_li_lo + rules["li.5"] - rules["licon.5c"]);
    if (size.wp > li_max)
        throw InputError(s.file, wp_line,
                         wp + " is over " + um(li_max) + ", where the pfet contacts' li1 keeps li.3 from the gate bus");

    // The poly of a finger without an nfet starts at the gate strap, poly.4 clear of
    // the nfet diffusion below it.
    if (size.nfets < size.fingers && bands.contact_lo - rules["licon.8a"] - ndiff_hi < rules["poly.4"])
        throw InputError(s.file, wn_line,
                         wn + " leaves the poly of a finger without an nfet closer than poly.4 to the nfet diffusion");
    if (size.nfets < 1 || size.nfets > size.fingers)
        throw std::logic_error("nfets outside 1 to fingers");
}

Stage Stage::plan(const StageSizing& size, const Columns& cols, const RuleTable& rules)
{
    const Coord contact = rules["licon.1"];
    Stage st;
    st.size = size;
    st.cols = cols;
    st.ndiff_lo = frame::lvtn_lo + rules["lvtn.4b"];
    st.ndiff_hi = st.ndiff_lo + size.wn;
    st.pdiff_lo = frame::row_height - size.wp;
    st.nfet_contact_lo = ((st.ndiff_lo + st.ndiff_hi) / 2 - contact / 2) / 5 * 5;
    st.nfet_contact_hi = st.nfet_contact_lo + contact;
    if (st.nfet_contact_lo - st.ndiff_lo < rules["licon.5c"] || st.ndiff_hi - st.nfet_contact_hi < rules["licon.5c"])
        throw std::logic_error("nfet contact enclosure");
    st.move_to(cols.first_strip, rules);
    return st;
}

void Stage::move_to(Coord first_strip, const RuleTable& rules)
{
    cols.first_strip = first_strip;
    const Coord contact = rules["licon.1"], enclosure = rules["licon.5c"];
    pfet_cuts.clear();
    for (int i = 0; i < cols.strips(); ++i) {
        const Coord top = cols.upper_strip(i) ? frame::mirror_y(pdiff_lo) : frame::row_height;
        auto cuts = contact_column(cols.strip(i), pdiff_lo + enclosure, top - enclosure, contact, rules["licon.2"]);
        if (cuts.empty())
            throw std::logic_error("no pfet contact fits");
        pfet_cuts.push_back(cuts);
    }
}

Coord Stage::ndiff_x1(bool upper, const RuleTable& rules) const
{
    return cols.strip(nfet_columns(upper)) + cols.contact / 2 + rules["licon.5a"];
}

std::vector<Coord> Stage::strips(bool drains) const
{
    std::vector<Coord> xs;
    for (int i = 0; i < cols.strips(); ++i)
        if (cols.is_drain(i) == drains)
            xs.push_back(cols.strip(i));
    return xs;
}

BuiltCell start_cell(const CellSizing& s, int sites)
{
    BuiltCell built;
    built.sizing = s;
    built.cell = std::make_unique<Cell>(s.name);
    built.sites = sites;
    built.width = frame::width_nm(sites);
    const std::string output = s.is_buffer() ? "X" : "Y";
    built.pins = {{"A", "INPUT", "SIGNAL"},  {"VGND", "INOUT", "GROUND"}, {"VNB", "INOUT", "GROUND"},
                  {"VPB", "INOUT", "POWER"}, {"VPWR", "INOUT", "POWER"},  {output, "OUTPUT", "SIGNAL"}};
    frame::draw(*built.cell, sites);
    Painter{built}.both(layer::li1, {0, -frame::vgnd_li1_half, built.width, frame::vgnd_li1_half}, "VGND");
    return built;
}

int fit_sites(const CellSizing& s, Coord least_width, const std::function<bool(Coord, int)>& place)
{
    int sites = static_cast<int>((least_width + frame::site_width - 1) / frame::site_width);
    for (; sites <= frame::greatest_sites; ++sites) {
        const Coord spare = frame::width_nm(sites) - least_width;
        std::vector<Coord> shifts;
        for (Coord shift = 0; shift <= spare; shift += 5)
            shifts.push_back(shift);
        std::stable_sort(shifts.begin(), shifts.end(),
                         [&](Coord a, Coord b) { return std::abs(2 * a - spare) < std::abs(2 * b - spare); });
        for (Coord shift : shifts)
            if (place(shift, sites))
                return sites;
    }
    std::string fingers = std::to_string(s.fingers);
    if (s.has_first)
        fingers += " output-stage and " + std::to_string(s.first.fingers) + " first-stage";
    throw InputError(s.file, s.line_of("fingers"),
                     s.name + ": " + fingers + " fingers make the cell " + std::to_string(sites) +
                         " sites wide, over the greatest width of " + std::to_string(frame::greatest_sites) + " sites");
}

bool pin_on_strip(const Columns& cols, int parity, Coord slack, Coord centre, Coord& strip, Coord& track)
{
    bool found = false;
    for (int i = parity; i < cols.strips(); i += 2) {
        Coord x = cols.strip(i);
        if (std::abs(frame::nearest_track_x(x) - x) <= slack &&
            (!found || std::abs(x - centre) < std::abs(strip - centre))) {
            strip = x;
            found = true;
        }
    }
    if (found)
        track = frame::nearest_track_x(strip);
    return found;
}

// The input pin goes over a source strip, where a router's mcon and met1 keep m1.2 from
// the output jumpers on the drains beside it.
Coord input_pin_slack(const Columns& cols, const RuleTable& rules)
{
    return cols.pitch - 2 * (rules["ct.1"] / 2 + rules["m1.4"]) - rules["m1.2"];
}

// The output pin goes on a drain strip's li1, widened to a pad that keeps li.3 from the
// source strips beside it.
Coord output_pin_slack(const Columns& cols, const RuleTable& rules)
{
    return cols.pitch - rules["li.3"] - rules["licon.1"];
}

void draw_devices(Drawing& d, const Stage& stage, bool upper_strap)
{
    const auto& c = stage.cols;
    const auto& rules = d.rules;
    const Coord x0 = c.diff_x0(rules), x1 = c.diff_x1(rules), upper_x1 = c.upper_diff_x1(rules);
    const Coord pdiff_hi = frame::mirror_y(stage.pdiff_lo);

    // diffusion; the n diffusion of each band ends at the strip right of its last nfet,
    // and a lower-only last column has the lower half of the pfet
    d.paint.put(layer::diff, {x0, stage.ndiff_lo, stage.ndiff_x1(false, rules), stage.ndiff_hi});
    if (stage.nfet_columns(true) > 0)
        d.paint.put(layer::diff, frame::mirror({x0, stage.ndiff_lo, stage.ndiff_x1(true, rules), stage.ndiff_hi}));
    if (c.full_columns() > 0)
        d.paint.put(layer::diff, {x0, stage.pdiff_lo, upper_x1, pdiff_hi});
    if (c.lower_only_last) {
        Coord from = c.full_columns() > 0 ? c.strip(c.full_columns()) : x0;
        d.paint.put(layer::diff, {from, stage.pdiff_lo, x1, frame::row_height});
    }

    // poly fingers, through both rows where the column has both. A finger without an
    // nfet starts at the gate strap of its band, or poly.8 past the pfet where the band
    // has no strap.
    const Coord gate_half = c.gate_length / 2;
    const Coord below_nfet = stage.ndiff_lo - rules["poly.8"];
    const Coord at_strap = d.bands.contact_lo - rules["licon.8a"];
    const Coord past_pfet = stage.pdiff_lo - rules["poly.8"];
    for (int i = 0; i < c.count; ++i) {
        Coord bottom = stage.nfet_gate(i, false) ? below_nfet : at_strap;
        Coord top = frame::row_height + rules["poly.8"];
        if (c.upper_gate(i) && stage.nfet_gate(i, true))
            top = frame::mirror_y(below_nfet);
        else if (c.upper_gate(i))
            top = frame::mirror_y(upper_strap ? at_strap : past_pfet);
        d.paint.put(layer::poly, {c.gate(i) - gate_half, bottom, c.gate(i) + gate_half, top});
    }
}

GateStrap output_gate_strap(const Drawing& d, const Stage& stage, bool upper, const std::string& net)
{
    const Coord half = d.rules["licon.1"] / 2;
    GateStrap strap;
    strap.net = net;
    for (int i = 0; i < stage.cols.count; ++i)
        if (!upper || stage.cols.upper_gate(i))
            strap.contacts.push_back(stage.cols.gate(i));
    if (strap.contacts.empty())
        return strap;
    strap.x0 = strap.contacts.front() - half - d.rules["licon.8"];
    strap.x1 = strap.contacts.back() + half + d.rules["licon.8"];
    strap.bus_x0 = strap.contacts.front() - half - d.rules["li.5"];
    strap.bus_x1 = strap.contacts.back() + half + d.rules["li.5"];
    return strap;
}

void draw_gate_band(Drawing& d, bool upper, const std::vector<GateStrap>& straps)
{
    const auto& b = d.bands;
    const Coord half = d.rules["licon.1"] / 2;
    bool contacts = false;
    for (const auto& s : straps)
        contacts = contacts || !s.contacts.empty();
    if (contacts)
        d.paint.put(layer::npc, at_row(upper, {0, b.contact_lo - d.rules["licon.15"], d.built.width,
                                               b.contact_hi + d.rules["licon.15"]}));

    for (const auto& s : straps) {
        if (s.x1 <= s.x0)
            continue;
        const Coord enclosure = d.rules["licon.8a"];
        d.paint.put(layer::poly, at_row(upper, {s.x0, b.contact_lo - enclosure, s.x1, b.contact_hi + enclosure}));
        for (Coord x : s.contacts)
            d.paint.put(layer::licon, at_row(upper, {x - half, b.contact_lo, x + half, b.contact_hi}));
        if (s.bus_x1 > s.bus_x0)
            d.paint.put(layer::li1, at_row(upper, {s.bus_x0, b.bus_lo, s.bus_x1, b.bus_hi}), s.net);
    }
}

// Each source reaches VGND through an mcon on its contact and a met1 tab to the rail.
// Against the li1 strip alone, that takes about 75 ohm off each nfet's source.
void draw_sources(Drawing& d, const Stage& stage)
{
    const auto& rules = d.rules;
    const Coord half = rules["licon.1"] / 2, li_end = rules["li.5"];
    const Coord m1_side = rules["m1.4"], m1_end = rules["m1.5"];
    for (int i = 0; i < stage.cols.strips(); i += 2) {
        const Coord x = stage.cols.strip(i);
        const bool lower = stage.nfet_strip(i, false), upper = stage.nfet_strip(i, true);
        draw_strip_contacts(d, stage, i);
        const Coord top = stage.nfet_contact_hi;
        d.paint.in_rows(lower, upper, layer::li1, {x - half, 0, x + half, top + li_end}, "VGND");
        d.paint.in_rows(lower, upper, layer::mcon, {x - half, stage.nfet_contact_lo, x + half, top});
        d.paint.in_rows(lower, upper, layer::met1, {x - half - m1_side, 0, x + half + m1_side, top + m1_end}, "VGND");

        const auto& cuts = stage.pfet_cuts[i];
        Coord lo = std::min(cuts.front().y0 - li_end, frame::vpwr_li1_lo);
        Coord hi = std::max(cuts.back().y1 + li_end, frame::vpwr_li1_hi);
        d.paint.put(layer::li1, {x - half, lo, x + half, hi}, "VPWR");
        if (d.built.sizing.source_tabs == "met1")
            draw_source_tabs(d, x, lo, hi, stage.cols.upper_strip(i));
    }
}

void draw_output_drains(Drawing& d, const Stage& stage, const std::string& net)
{
    const auto& rules = d.rules;
    const auto& b = d.bands;
    const Coord half = rules["licon.1"] / 2, li_end = rules["li.5"];
    const Coord m1_side = rules["m1.4"], m1_end = rules["m1.5"];
    std::vector<Coord> lower, upper_drains;
    for (int i = 1; i < stage.cols.strips(); i += 2) {
        const Coord x = stage.cols.strip(i);
        const bool upper = stage.cols.upper_strip(i);
        const bool lower_nfet = stage.nfet_strip(i, false), upper_nfet = stage.nfet_strip(i, true);
        draw_strip_contacts(d, stage, i);
        lower.push_back(x);
        if (upper)
            upper_drains.push_back(x);

        // Drain li1 is a bare strip, kept off the poly beside it to hold down the Miller
        // capacitance from the gate to the output.
        const Rect nfet_li{x - half, stage.nfet_contact_lo - li_end, x + half, stage.nfet_contact_hi + li_end};
        if (nfet_li.width() * nfet_li.height() < rules["li.6"])
            throw std::logic_error("nfet drain li1 under li.6");
        d.paint.in_rows(lower_nfet, upper_nfet, layer::li1, nfet_li, net);
        d.paint.in_rows(lower_nfet, upper_nfet, layer::mcon,
                        {x - half, stage.nfet_contact_lo, x + half, stage.nfet_contact_hi});
        const Coord top = upper ? frame::mirror_y(b.drain_li_lo) : stage.pfet_cuts[i].back().y1 + li_end;
        d.paint.put(layer::li1, {x - half, b.drain_li_lo, x + half, top}, net);
        d.paint.rows(upper, layer::mcon, {x - half, b.strap_lo + m1_side, x + half, b.strap_hi - m1_side});

        // A drain without an nfet in a row needs no jumper, as the strap covers its mcon.
        const Rect jumper{x - half - m1_side, stage.nfet_contact_lo - m1_end, x + half + m1_side, b.strap_hi};
        if (jumper.y0 - frame::vgnd_met1_half < rules["m1.2"])
            throw std::logic_error("output jumper too close to VGND");
        d.paint.in_rows(lower_nfet, upper_nfet, layer::met1, jumper, net);
    }

    // met1 output strap across the drains of each row
    if (lower.empty())
        throw std::logic_error("a stage without a drain");
    const Rect strap{lower.front() - half - m1_end, b.strap_lo, lower.back() + half + m1_end, b.strap_hi};
    d.paint.put(layer::met1, strap, net);
    if (!upper_drains.empty())
        d.paint.put(layer::met1,
                    frame::mirror({upper_drains.front() - half - m1_end, b.strap_lo, upper_drains.back() + half + m1_end,
                                   b.strap_hi}),
                    net);
}

void draw_first_drains(Drawing& d, const Stage& stage, const std::string& net, bool upper_bus)
{
    const Coord half = d.rules["licon.1"] / 2, li_end = d.rules["li.5"];
    const Coord at_nfet = stage.nfet_contact_lo - li_end;
    for (int i = 1; i < stage.cols.strips(); i += 2) {
        const Coord x = stage.cols.strip(i);
        draw_strip_contacts(d, stage, i);
        const Coord lo = stage.nfet_strip(i, false) ? at_nfet : d.bands.bus_lo;
        Coord hi = stage.pfet_cuts[i].back().y1 + li_end;
        if (stage.nfet_strip(i, true))
            hi = frame::mirror_y(at_nfet);
        else if (stage.cols.upper_strip(i) && upper_bus)
            hi = frame::mirror_y(d.bands.bus_lo);
        d.paint.put(layer::li1, {x - half, lo, x + half, hi}, net);
    }
}

void draw_input_pin(Drawing& d, Coord x, const std::string& net)
{
    const Coord half = d.rules["licon.1"] / 2;
    const Coord y = d.bands.pin_y;
    d.paint.put(layer::li1_pin, {x - half, y - half, x + half, y + half});
    d.built.cell->add_label(layer::li1_label, net, {x, y});
}

// An input under the output jumpers gets its own mcon and met1 pad, as wide as the window
// between the jumpers allows. Without it the detailed router found no legal access point for
// widedrive__inv_8 at some places in a block (DRT-0073).
void draw_input_pad(Drawing& d, const Columns& cols, Coord strip, Coord x, const std::string& net)
{
    const auto& rules = d.rules;
    const Coord half = rules["ct.1"] / 2;
    const Coord jumper_half = half + rules["m1.4"];
    const Coord pad_half = cols.pitch - jumper_half - rules["m1.2"];
    const Coord y = d.bands.pin_y;
    const Rect pad{strip - pad_half, y - half - rules["m1.5"], strip + pad_half, y + half + rules["m1.5"]};
    if (x - half - rules["m1.4"] < pad.x0 || x + half + rules["m1.4"] > pad.x1 || pad.y1 + rules["m1.2"] > d.bands.strap_lo)
        throw std::logic_error("the input pad does not fit between the output jumpers");
    d.paint.put(layer::mcon, {x - half, y - half, x + half, y + half}, net);
    d.paint.put(layer::met1, pad, net);
}

void draw_output_pin(Drawing& d, Coord strip, Coord x, const std::string& net)
{
    const auto& rules = d.rules;
    const Coord half = rules["licon.1"] / 2;
    const Coord pad_half = Columns::least_pitch(rules) - rules["li.3"] - half;
    Coord y = frame::track_y0;
    while (y - half < d.bands.drain_li_lo)
        y += frame::track_y_pitch;
    const Rect pin{x - half, y - half, x + half, y + half};
    if (!Rect{strip - pad_half, d.bands.drain_li_lo, strip + pad_half, frame::row_height}.contains(pin))
        throw std::logic_error("the output pin is off its strip");
    d.paint.put(layer::li1, {std::min(pin.x0, strip - half), pin.y0, std::max(pin.x1, strip + half), pin.y1}, net);
    d.paint.put(layer::li1_pin, pin);
    d.built.cell->add_label(layer::li1_label, net, {x, y});
}

void draw_rails(Drawing& d, const std::vector<const Stage*>& stages)
{
    const auto& rules = d.rules;
    const Coord contact = rules["licon.1"], half = contact / 2;
    const Coord w = d.built.width;
    std::vector<Coord> drains, sources;
    for (const Stage* st : stages) {
        for (Coord x : st->strips(true))
            drains.push_back(x);
        for (Coord x : st->strips(false))
            sources.push_back(x);
    }
    std::sort(drains.begin(), drains.end());

    // VPWR li1 rail in pieces between the drain strips, each tied up by mcons
    std::vector<std::pair<Coord, Coord>> pieces;
    Coord from = 0;
    for (Coord x : drains) {
        pieces.push_back({from, x - half - rules["li.3"]});
        from = x + half + rules["li.3"];
    }
    pieces.push_back({from, w});

    // Rail mcons keep half of ct.2 to the cell edge, so that an abutting cell's mcons
    // that do the same stay clear.
    const Coord mcon_space = rules["ct.2"];
    for (auto [a, b] : pieces) {
        bool on_source = false;
        for (Coord x : sources)
            on_source = on_source || (x - half >= a && x + half <= b);
        const Coord area = (b - a) * (frame::vpwr_li1_hi - frame::vpwr_li1_lo);
        if (b - a < rules["li.1"] || (!on_source && area < rules["li.6"]))
            continue;
        d.paint.put(layer::li1, {a, frame::vpwr_li1_lo, b, frame::vpwr_li1_hi}, "VPWR");
        Coord lo = std::max(a, mcon_space / 2), hi = std::min(b, w - mcon_space / 2);
        if (hi - lo < contact)
            throw std::logic_error("no rail mcon fits a VPWR li1 piece");
        for (const auto& cut : contact_column(0, lo, hi, contact, mcon_space))
            d.paint.put(layer::mcon, {cut.y0, frame::vpwr_li1_lo, cut.y1, frame::vpwr_li1_hi});
    }

    // VGND rail mcons, one a site as in the kit, so that they meet a neighbour's above
    // or below exactly
    for (int k = 0; k < d.built.sites; ++k) {
        Coord x = frame::track_x0 + k * frame::site_width;
        d.paint.both(layer::mcon, {x - half, -half, x + half, half});
    }
}

}  // namespace wd
