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

CellSizing committed(const std::string& name)
{
    for (const auto& s : read_sizing(source_dir + "/cells/sizing.toml"))
        if (s.name == name)
            return s;
    throw std::runtime_error(name + " is not in the sizing file");
}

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
    s.fingers = output;
    if (first)
        s.first.fingers = first;
    return s;
}

}  // namespace

TEST(Cells, ClkbufSixteenCdl)
{
    CellSizing s = committed("widedrive__clkbuf_16");
    ASSERT_EQ(s.fingers, 16);
    std::string cdl = cdl_view(s, "test");
    EXPECT_NE(cdl.find(".SUBCKT widedrive__clkbuf_16 A VGND VNB VPB VPWR X\n"), std::string::npos);

    Devices output = cdl_devices(cdl, "mid");
    EXPECT_EQ(output.nfets, 16);
    EXPECT_EQ(output.pfets, 16);
    EXPECT_EQ(output.nfet_width, 16 * s.wn);
    EXPECT_EQ(output.pfet_width, 16 * s.wp);

    Devices first = cdl_devices(cdl, "A");
    EXPECT_EQ(first.nfets, s.first.fingers);
    EXPECT_EQ(first.pfets, s.first.fingers);
    EXPECT_EQ(first.nfet_width, s.first.fingers * s.first.wn);
    EXPECT_EQ(first.pfet_width, s.first.fingers * s.first.wp);
}

// design review R16: an odd count leaves the last column with its lower finger only,
// and the layout still holds what the CDL lists.
TEST(Cells, OddCountsMatchTheCdl)
{
    expect_layout_matches_cdl(with_fingers(committed("widedrive__inv_8"), 15));
    expect_layout_matches_cdl(with_fingers(committed("widedrive__inv_8"), 1));
    expect_layout_matches_cdl(with_fingers(committed("widedrive__clkbuf_16"), 15));
    expect_layout_matches_cdl(with_fingers(committed("widedrive__buf_8"), 9, 1));
    expect_layout_matches_cdl(with_fingers(committed("widedrive__buf_8"), 10, 5));
}

TEST(Cells, EveryCommittedCellMatchesItsCdl)
{
    for (const auto& s : read_sizing(source_dir + "/cells/sizing.toml"))
        expect_layout_matches_cdl(s);
}

// The odd column keeps poly.4 from the upper diffusion beside it.
TEST(Cells, OddColumnKeepsPolyToDiffusion)
{
    BuiltCell built = build_cell(with_fingers(committed("widedrive__inv_8"), 15), rules());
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
    CellSizing s = committed("widedrive__buf_8");
    BuiltCell built = build_cell(s, rules());
    std::vector<std::string> names;
    for (const auto& pin : built.pins)
        names.push_back(pin.name);
    EXPECT_EQ(names, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "X"}));
    EXPECT_NE(verilog_view(s, "test", std::nullopt).find("buf (X, A);"), std::string::npos);
    EXPECT_NE(lef_view(built, "test").find("PIN X\n"), std::string::npos);
}
