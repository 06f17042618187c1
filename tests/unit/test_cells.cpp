#include "build.hpp"
#include "cells/sizing.hpp"
#include "geometry/rules.hpp"
#include "template/template.hpp"
#include "views/views.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <sstream>

using namespace wd;

namespace {

const std::string source_dir = WD_SOURCE_DIR;

RuleTable rules() { return RuleTable::load(source_dir + "/tech/sky130.rules"); }

CellSizing sized_in(const std::string& file, const std::string& name)
{
    for (const auto& s : read_sizing(source_dir + file))
        if (s.name == name)
            return s;
    throw std::runtime_error(name + " is not in " + file);
}

CellSizing committed(const std::string& name) { return sized_in("/cells/sizing.toml", name); }

// the hand-sized entries, whose counts the layout tests below are written for
CellSizing base(const std::string& name) { return sized_in("/tests/cases/unit_cells/sizing.toml", name); }

struct Devices {
    int nfets = 0, pfets = 0;
    Coord nfet_width = 0, pfet_width = 0;
};

// Devices of a CDL view, with the gate net given or any gate where it is empty
Devices cdl_devices(const std::string& cdl, const std::string& gate = "")
{
    Devices d;
    std::istringstream lines(cdl);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("XN", 0) != 0 && line.rfind("XP", 0) != 0)
            continue;
        std::istringstream fields(line);
        std::string name, drain, g;
        fields >> name >> drain >> g;
        if (!gate.empty() && g != gate)
            continue;
        Coord w = um_to_nm(std::stod(line.substr(line.find(" w=") + 3)));
        if (line[1] == 'N') {
            ++d.nfets;
            d.nfet_width += w;
        } else {
            ++d.pfets;
            d.pfet_width += w;
        }
    }
    return d;
}

// Gates of a layout: poly over diffusion, outside the n-well an nfet and inside it a
// pfet. A column's pfet is one gate two fingers tall, so pfets are counted by width.
Devices layout_devices(const Cell& cell)
{
    Devices d;
    auto diffs = cell.shapes_on(layer::diff);
    for (const auto& poly : cell.shapes_on(layer::poly)) {
        std::vector<std::pair<Coord, Coord>> spans;
        for (const auto& diff : diffs) {
            Coord x0 = std::max(poly.x0, diff.x0), x1 = std::min(poly.x1, diff.x1);
            Coord y0 = std::max(poly.y0, diff.y0), y1 = std::min(poly.y1, diff.y1);
            if (x1 > x0 && y1 > y0)
                spans.push_back({y0, y1});
        }
        std::sort(spans.begin(), spans.end());
        std::vector<std::pair<Coord, Coord>> merged;
        for (auto s : spans)
            if (!merged.empty() && s.first <= merged.back().second)
                merged.back().second = std::max(merged.back().second, s.second);
            else
                merged.push_back(s);
        for (auto [y0, y1] : merged) {
            bool pfet = y0 >= frame::nwell_lo && y1 <= frame::nwell_hi;
            (pfet ? d.pfet_width : d.nfet_width) += y1 - y0;
            ++(pfet ? d.pfets : d.nfets);
        }
    }
    return d;
}

void expect_layout_matches_cdl(const CellSizing& s)
{
    BuiltCell built = build_cell(s, rules());
    Devices drawn = layout_devices(*built.cell);
    Devices listed = cdl_devices(cdl_view(s, "test"));
    EXPECT_EQ(drawn.nfets, listed.nfets) << s.name;
    EXPECT_EQ(drawn.nfet_width, listed.nfet_width) << s.name;
    EXPECT_EQ(drawn.pfet_width, listed.pfet_width) << s.name;
}

CellSizing with_fingers(CellSizing s, int output, int first = 0)
{
    s.fingers = s.nfets = output;
    if (first)
        s.first.fingers = s.first.nfets = first;
    return s;
}

CellSizing with_nfets(CellSizing s, int fingers, int nfets)
{
    s.fingers = fingers;
    s.nfets = nfets;
    return s;
}

CellSizing with_first_nfets(CellSizing s, int fingers, int nfets)
{
    s.first.fingers = fingers;
    s.first.nfets = nfets;
    return s;
}

// A column of the layout, left to right, with the nfets that its poly crosses
struct Column {
    Coord x = 0;
    bool lower_nfet = false, upper_nfet = false;
};

std::vector<Column> layout_columns(const Cell& cell)
{
    std::vector<Column> columns;
    auto diffs = cell.shapes_on(layer::diff);
    for (const auto& poly : cell.shapes_on(layer::poly)) {
        Column column{(poly.x0 + poly.x1) / 2};
        bool pfet = false;
        for (const auto& diff : diffs) {
            Coord y0 = std::max(poly.y0, diff.y0), y1 = std::min(poly.y1, diff.y1);
            if (std::min(poly.x1, diff.x1) <= std::max(poly.x0, diff.x0) || y1 <= y0)
                continue;
            if (y0 >= frame::nwell_lo && y1 <= frame::nwell_hi)
                pfet = true;
            else if (y1 <= frame::nwell_lo)
                column.lower_nfet = true;
            else
                column.upper_nfet = true;
        }
        if (pfet)
            columns.push_back(column);
    }
    std::sort(columns.begin(), columns.end(), [](const Column& a, const Column& b) { return a.x < b.x; });
    return columns;
}

// Columns of a stage as the sizing gives them: finger 2c in the lower row of column c
// and 2c + 1 in the upper row, the fingers from nfets up without an nfet
std::vector<Column> sized_columns(const StageSizing& stage)
{
    std::vector<Column> columns;
    for (int c = 0; 2 * c < stage.fingers; ++c)
        columns.push_back({0, 2 * c < stage.nfets, 2 * c + 1 < stage.nfets});
    return columns;
}

void expect_nfets_where_sized(const CellSizing& s)
{
    BuiltCell built = build_cell(s, rules());
    std::vector<Column> expected;
    if (s.has_first)
        expected = sized_columns(s.first);
    for (const auto& c : sized_columns(s.output()))
        expected.push_back(c);
    std::vector<Column> drawn = layout_columns(*built.cell);
    ASSERT_EQ(drawn.size(), expected.size()) << s.name;
    for (size_t c = 0; c < drawn.size(); ++c) {
        EXPECT_EQ(drawn[c].lower_nfet, expected[c].lower_nfet) << s.name << " column " << c;
        EXPECT_EQ(drawn[c].upper_nfet, expected[c].upper_nfet) << s.name << " column " << c;
    }
}

// Layout and CDL against the counts and widths of the sizing
void expect_devices_as_sized(const CellSizing& s)
{
    int nfets = s.nfets, fingers = s.fingers;
    Coord nfet_width = s.nfets * s.wn, pfet_width = s.fingers * s.wp;
    if (s.has_first) {
        nfets += s.first.nfets;
        fingers += s.first.fingers;
        nfet_width += s.first.nfets * s.first.wn;
        pfet_width += s.first.fingers * s.first.wp;
    }
    Devices listed = cdl_devices(cdl_view(s, "test"));
    EXPECT_EQ(listed.nfets, nfets) << s.name;
    EXPECT_EQ(listed.pfets, fingers) << s.name;
    EXPECT_EQ(listed.nfet_width, nfet_width) << s.name;
    EXPECT_EQ(listed.pfet_width, pfet_width) << s.name;

    Devices drawn = layout_devices(*build_cell(s, rules()).cell);
    EXPECT_EQ(drawn.nfets, nfets) << s.name;
    EXPECT_EQ(drawn.nfet_width, nfet_width) << s.name;
    EXPECT_EQ(drawn.pfet_width, pfet_width) << s.name;
}

}  // namespace

TEST(Cells, ClkbufSixteenCdl)
{
    CellSizing s = committed("widedrive__clkbuf_16");
    ASSERT_EQ(s.fingers, 16);
    std::string cdl = cdl_view(s, "test");
    EXPECT_NE(cdl.find(".SUBCKT widedrive__clkbuf_16 A VGND VNB VPB VPWR X\n"), std::string::npos);

    // a finger without its nfet is still one of the 16
    Devices output = cdl_devices(cdl, "mid");
    EXPECT_EQ(output.nfets, s.nfets);
    EXPECT_EQ(output.pfets, 16);
    EXPECT_EQ(output.nfet_width, s.nfets * s.wn);
    EXPECT_EQ(output.pfet_width, 16 * s.wp);

    Devices first = cdl_devices(cdl, "A");
    EXPECT_EQ(first.nfets, s.first.nfets);
    EXPECT_EQ(first.pfets, s.first.fingers);
    EXPECT_EQ(first.nfet_width, s.first.nfets * s.first.wn);
    EXPECT_EQ(first.pfet_width, s.first.fingers * s.first.wp);
}

// design review R16: an odd count leaves the last column with its lower finger only,
// and the layout still holds what the CDL lists.
TEST(Cells, OddCountsMatchTheCdl)
{
    expect_layout_matches_cdl(with_fingers(base("widedrive__inv_8"), 15));
    expect_layout_matches_cdl(with_fingers(base("widedrive__inv_8"), 1));
    expect_layout_matches_cdl(with_fingers(base("widedrive__clkbuf_16"), 15));
    expect_layout_matches_cdl(with_fingers(base("widedrive__buf_8"), 9, 1));
    expect_layout_matches_cdl(with_fingers(base("widedrive__buf_8"), 10, 5));
}

TEST(Cells, EveryCommittedCellMatchesItsCdl)
{
    for (const auto& s : read_sizing(source_dir + "/cells/sizing.toml"))
        expect_layout_matches_cdl(s);
}

// The odd column keeps poly.4 from the upper diffusion beside it.
TEST(Cells, OddColumnKeepsPolyToDiffusion)
{
    BuiltCell built = build_cell(with_fingers(base("widedrive__inv_8"), 15), rules());
    const Coord spacing = rules()["poly.4"];
    for (const auto& poly : built.cell->shapes_on(layer::poly))
        for (const auto& diff : built.cell->shapes_on(layer::diff)) {
            bool beside = poly.y1 > diff.y0 && poly.y0 < diff.y1 && (poly.x1 <= diff.x0 || poly.x0 >= diff.x1);
            if (!beside)
                continue;
            Coord gap = poly.x1 <= diff.x0 ? diff.x0 - poly.x1 : poly.x0 - diff.x1;
            EXPECT_GE(gap, spacing) << "poly at x " << poly.x0;
        }
}

TEST(Cells, BufferPinsAndFunction)
{
    CellSizing s = base("widedrive__buf_8");
    BuiltCell built = build_cell(s, rules());
    std::vector<std::string> names;
    for (const auto& pin : built.pins)
        names.push_back(pin.name);
    EXPECT_EQ(names, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "X"}));
    EXPECT_NE(verilog_view(s, "test", std::nullopt).find("buf (X, A);"), std::string::npos);
    EXPECT_NE(lef_view(built, "test").find("PIN X\n"), std::string::npos);
}

TEST(Cells, NfetsDefaultToFingers)
{
    for (const auto& s : read_sizing(source_dir + "/tests/cases/unit_cells/sizing.toml")) {
        EXPECT_EQ(s.nfets, s.fingers) << s.name;
        if (s.has_first) {
            EXPECT_EQ(s.first.nfets, s.first.fingers) << s.name;
        }
    }
}

// Fewer nfets than fingers: the CDL lists nfets nfets and fingers pfets, and the layout
// draws the nfets in the leftmost fingers of each stage.
TEST(Cells, FewerNfetsMatchTheCdl)
{
    const std::vector<CellSizing> cells{
        with_first_nfets(with_nfets(base("widedrive__clkbuf_16"), 16, 14), 3, 2),
        with_nfets(base("widedrive__clkinv_16"), 20, 16),
        with_nfets(base("widedrive__clkinv_16"), 16, 15),
        with_nfets(base("widedrive__clkinv_16"), 15, 13),
        with_nfets(base("widedrive__inv_8"), 10, 1),
        with_first_nfets(with_nfets(base("widedrive__buf_8"), 13, 9), 6, 1),
        with_first_nfets(base("widedrive__buf_8"), 5, 3),
        with_first_nfets(base("widedrive__buf_8"), 2, 1),
    };
    for (const auto& s : cells) {
        expect_devices_as_sized(s);
        expect_layout_matches_cdl(s);
        expect_nfets_where_sized(s);
    }
}

// The poly of a finger without an nfet keeps poly.4 from the n diffusion that ends
// beside it, corners included.
TEST(Cells, FingersWithoutNfetKeepPolyToDiffusion)
{
    const Coord spacing = rules()["poly.4"];
    for (const auto& s : {with_first_nfets(with_nfets(base("widedrive__clkbuf_16"), 16, 14), 3, 2),
                          with_nfets(base("widedrive__clkinv_16"), 15, 12),
                          with_first_nfets(with_nfets(base("widedrive__buf_8"), 13, 9), 6, 1)}) {
        BuiltCell built = build_cell(s, rules());
        for (const auto& poly : built.cell->shapes_on(layer::poly))
            for (const auto& diff : built.cell->shapes_on(layer::diff)) {
                Coord dx = std::max<Coord>({0, diff.x0 - poly.x1, poly.x0 - diff.x1});
                Coord dy = std::max<Coord>({0, diff.y0 - poly.y1, poly.y0 - diff.y1});
                bool overlap = dx == 0 && dy == 0 && std::min(poly.x1, diff.x1) > std::max(poly.x0, diff.x0) &&
                               std::min(poly.y1, diff.y1) > std::max(poly.y0, diff.y0);
                if (!overlap) {
                    EXPECT_GE(dx * dx + dy * dy, spacing * spacing)
                        << s.name << ": poly at x " << poly.x0 << ", diffusion at x " << diff.x0;
                }
            }
    }
}

TEST(Cells, NfetsSitLeftInEachStage)
{
    expect_nfets_where_sized(base("widedrive__clkbuf_16"));
    std::vector<Column> columns =
        layout_columns(*build_cell(with_nfets(base("widedrive__clkinv_16"), 16, 15), rules()).cell);
    ASSERT_EQ(columns.size(), 8u);
    EXPECT_TRUE(columns[7].lower_nfet);
    EXPECT_FALSE(columns[7].upper_nfet);
    EXPECT_TRUE(columns[6].upper_nfet);
}

// Sources and drains right of a band's last nfet get no VGND tab and no output jumper.
TEST(Cells, NoNfetWiringWithoutNfet)
{
    auto count = [](const BuiltCell& built, const std::string& net, Coord width) {
        int n = 0;
        for (const auto& w : built.wiring)
            if (w.net == net && w.shape.layer == layer::met1 && w.shape.rect.width() == width)
                ++n;
        return n;
    };
    const Coord tab = rules()["ct.1"] + 2 * rules()["m1.4"];

    // 16 fingers and 14 nfets: strips 0 to 7 in both rows keep their nfet wiring, strip 8
    // none
    CellSizing s = with_nfets(base("widedrive__clkinv_16"), 16, 14);
    BuiltCell built = build_cell(s, rules());
    EXPECT_EQ(count(built, "VGND", tab), 2 * 4);
    EXPECT_EQ(count(built, "Y", tab), 2 * 4);

    // 15 nfets: the lower row's strip 8 keeps its VGND tab
    built = build_cell(with_nfets(s, 16, 15), rules());
    EXPECT_EQ(count(built, "VGND", tab), 5 + 4);
    EXPECT_EQ(count(built, "Y", tab), 2 * 4);

    // 9 nfets of 16: the lower row's strips 0 to 5, the upper row's 0 to 4
    built = build_cell(with_nfets(s, 16, 9), rules());
    EXPECT_EQ(count(built, "VGND", tab), 3 + 3);
    EXPECT_EQ(count(built, "Y", tab), 3 + 2);

    built = build_cell(base("widedrive__clkinv_16"), rules());
    EXPECT_EQ(count(built, "VGND", tab), 2 * 5);
    EXPECT_EQ(count(built, "Y", tab), 2 * 4);
}

namespace {

CellSizing with_tabs(CellSizing s)
{
    s.source_tabs = "met1";
    return s;
}

// met1 of the VPWR net other than the rail: the source tabs
std::vector<Rect> source_tabs(const BuiltCell& built)
{
    std::vector<Rect> tabs;
    for (const auto& w : built.wiring)
        if (w.net == "VPWR" && w.shape.layer == layer::met1)
            tabs.push_back(w.shape.rect);
    return tabs;
}

Coord squared_gap(const Rect& a, const Rect& b)
{
    Coord dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    Coord dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    return dx * dx + dy * dy;
}

bool meets(const Rect& a, const Rect& b)
{
    return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
}

}  // namespace

// Every source tab keeps m1.2 from the output strap, the jumpers and the VGND met1, and
// meets only the VPWR rail and the tab of the other row.
TEST(Cells, SourceTabsKeepMetalSpacing)
{
    const Coord spacing = rules()["m1.2"];
    const Rect rail{0, frame::vpwr_met1_lo, frame::width_nm(frame::greatest_sites), frame::vpwr_met1_hi};
    for (const auto& s : {with_tabs(base("widedrive__clkbuf_16")), with_tabs(base("widedrive__inv_8")),
                          with_tabs(with_first_nfets(with_nfets(base("widedrive__clkbuf_16"), 16, 14), 3, 2)),
                          with_tabs(with_nfets(base("widedrive__clkinv_16"), 15, 12)),
                          with_tabs(base("widedrive__buf_8"))}) {
        BuiltCell built = build_cell(s, rules());
        auto tabs = source_tabs(built);
        ASSERT_FALSE(tabs.empty()) << s.name;
        for (const auto& tab : tabs)
            for (const auto& other : built.cell->shapes_on(layer::met1)) {
                if (other == tab)
                    continue;
                bool vpwr = rail.contains(other) ||
                            std::find(tabs.begin(), tabs.end(), other) != tabs.end();
                if (vpwr)
                    continue;
                EXPECT_FALSE(meets(tab, other)) << s.name << ": tab at x " << tab.x0 << " meets met1 at y " << other.y0;
                EXPECT_GE(squared_gap(tab, other), spacing * spacing)
                    << s.name << ": tab at x " << tab.x0 << ", met1 at x " << other.x0 << " y " << other.y0;
            }
    }
}

// A tab's mcons lie inside its source strip's li1 and inside the tab with m1.4 at the
// sides and m1.5 at its end, and keep ct.2 from every other mcon.
TEST(Cells, SourceTabMcons)
{
    const auto r = rules();
    const Coord spacing = r["ct.2"], side = r["m1.4"], end = r["m1.5"];
    BuiltCell built = build_cell(with_tabs(base("widedrive__clkbuf_16")), r);
    auto mcons = built.cell->shapes_on(layer::mcon);
    for (size_t i = 0; i < mcons.size(); ++i)
        for (size_t j = i + 1; j < mcons.size(); ++j)
            EXPECT_GE(squared_gap(mcons[i], mcons[j]), spacing * spacing)
                << "mcons at " << mcons[i].x0 << "," << mcons[i].y0 << " and " << mcons[j].x0 << "," << mcons[j].y0;

    std::vector<Rect> vpwr_li;
    for (const auto& w : built.wiring)
        if (w.net == "VPWR" && w.shape.layer == layer::li1)
            vpwr_li.push_back(w.shape.rect);
    int on_tabs = 0;
    for (const auto& tab : source_tabs(built)) {
        const bool upper = tab.y0 >= frame::row_height;
        for (const auto& m : mcons) {
            if (!tab.contains(m))
                continue;
            ++on_tabs;
            EXPECT_GE(m.x0 - tab.x0, side);
            EXPECT_GE(tab.x1 - m.x1, side);
            EXPECT_GE(upper ? tab.y1 - m.y1 : m.y0 - tab.y0, end);
            bool on_li = false;
            for (const auto& li : vpwr_li)
                on_li = on_li || li.contains(m);
            EXPECT_TRUE(on_li) << "mcon at " << m.x0 << "," << m.y0;
        }
    }
    // the output stage's 5 source strips and the first stage's strip 0 in both rows, the
    // first stage's strip 2 in the lower row only, with two mcons on each tab
    EXPECT_EQ(on_tabs, 2 * (2 * 6 + 1));
}

// Tabs change no device, and the CDL is the same.
TEST(Cells, SourceTabsKeepTheDevices)
{
    for (const auto& s : {base("widedrive__clkbuf_16"), base("widedrive__buf_8"),
                          with_nfets(base("widedrive__clkinv_16"), 15, 12)}) {
        Devices plain = layout_devices(*build_cell(s, rules()).cell);
        Devices tabbed = layout_devices(*build_cell(with_tabs(s), rules()).cell);
        EXPECT_EQ(plain.nfets, tabbed.nfets) << s.name;
        EXPECT_EQ(plain.pfets, tabbed.pfets) << s.name;
        EXPECT_EQ(plain.nfet_width, tabbed.nfet_width) << s.name;
        EXPECT_EQ(plain.pfet_width, tabbed.pfet_width) << s.name;
        EXPECT_EQ(cdl_view(s, "test"), cdl_view(with_tabs(s), "test")) << s.name;
        expect_layout_matches_cdl(with_tabs(s));
    }
}

// Where the source li1 leaves no room for an mcon below the rail mcons, the strip keeps
// the rail mcons alone and gets no tab.
TEST(Cells, NoTabWithoutRoomForAnMcon)
{
    CellSizing s = with_tabs(base("widedrive__inv_8"));
    s.wp = 420;
    EXPECT_TRUE(source_tabs(build_cell(s, rules())).empty());
    s.wp = 500;
    EXPECT_EQ(source_tabs(build_cell(s, rules())).size(), 2u * 3);
}

// An inverter's input carries its own mcon and met1 pad, which the LEF gives as part of pin A
// and which keeps m1.2 from every other met1 shape of the cell.
TEST(Cells, InverterInputPadKeepsMetalSpacing)
{
    const auto r = rules();
    const Coord spacing = r["m1.2"];
    for (const auto& name : {"widedrive__inv_8", "widedrive__clkinv_16"}) {
        BuiltCell built = build_cell(committed(name), r);
        std::vector<Rect> pads, pin_li1;
        for (const auto& ns : built.wiring) {
            if (ns.net == "A" && ns.shape.layer == layer::met1)
                pads.push_back(ns.shape.rect);
            if (ns.net == "A" && ns.shape.layer == layer::li1)
                pin_li1.push_back(ns.shape.rect);
        }
        ASSERT_EQ(pads.size(), 1u) << name;
        const Rect pad = pads.front();
        int mcons = 0;
        for (const auto& mcon : built.cell->shapes_on(layer::mcon))
            if (pad.contains(mcon)) {
                ++mcons;
                EXPECT_TRUE(std::any_of(pin_li1.begin(), pin_li1.end(), [&](const Rect& li) { return li.contains(mcon); }))
                    << name << ": the pad's mcon is off the input's li1";
            }
        EXPECT_EQ(mcons, 1) << name;
        for (const auto& other : built.cell->shapes_on(layer::met1)) {
            if (other == pad)
                continue;
            EXPECT_GE(squared_gap(pad, other), spacing * spacing) << name << ": met1 at x " << other.x0 << " y " << other.y0;
        }
        const std::string lef = lef_view(built, "test");
        const auto pin = lef.find("  PIN A\n");
        const auto end = lef.find("  END A\n");
        ASSERT_NE(pin, std::string::npos);
        EXPECT_NE(lef.substr(pin, end - pin).find("LAYER met1 ;"), std::string::npos) << name;
    }
}
