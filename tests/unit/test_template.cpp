#include "build.hpp"
#include "cells/sizing.hpp"
#include "devices/columns.hpp"
#include "geometry/rules.hpp"
#include "template/template.hpp"
#include "views/views.hpp"

#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

using namespace wd;

namespace {

const std::string source_dir = WD_SOURCE_DIR;

std::vector<BuiltCell> every_built_cell()
{
    auto rules = RuleTable::load(source_dir + "/tech/sky130.rules");
    std::vector<BuiltCell> cells;
    for (const auto& s : read_sizing(source_dir + "/cells/sizing.toml"))
        cells.push_back(build_cell(s, rules));
    return cells;
}

}  // namespace

// lvtn stops 0.19 um inside the top and bottom edges and reaches the side edges, in
// every built cell (design review R4).
TEST(TemplateTest, LvtnBands)
{
    auto cells = every_built_cell();
    ASSERT_FALSE(cells.empty());
    for (const auto& built : cells) {
        auto bands = built.cell->shapes_on(layer::lvtn);
        ASSERT_EQ(bands.size(), 2u) << built.sizing.name;
        Coord lowest = bands[0].y0, highest = bands[0].y1;
        for (const auto& b : bands) {
            EXPECT_EQ(b.x0, 0) << built.sizing.name;
            EXPECT_EQ(b.x1, built.width) << built.sizing.name;
            lowest = std::min(lowest, b.y0);
            highest = std::max(highest, b.y1);
        }
        EXPECT_EQ(lowest, 190) << built.sizing.name;
        EXPECT_EQ(frame::height - highest, 190) << built.sizing.name;
    }
}

// Every nfet gate lies inside an lvtn band by lvtn.4b, and every cell is a whole
// number of sites no wider than 29.
TEST(TemplateTest, GatesInsideLvtnAndWidthInSites)
{
    auto rules = RuleTable::load(source_dir + "/tech/sky130.rules");
    for (const auto& built : every_built_cell()) {
        EXPECT_EQ(built.width % frame::site_width, 0);
        EXPECT_LE(built.sites, frame::greatest_sites);
        auto bands = built.cell->shapes_on(layer::lvtn);
        for (const auto& poly : built.cell->shapes_on(layer::poly))
            for (const auto& diff : built.cell->shapes_on(layer::diff)) {
                Rect gate{std::max(poly.x0, diff.x0), std::max(poly.y0, diff.y0), std::min(poly.x1, diff.x1),
                          std::min(poly.y1, diff.y1)};
                if (gate.empty() || (gate.y0 >= frame::nwell_lo && gate.y1 <= frame::nwell_hi))
                    continue;
                bool inside = false;
                for (const auto& b : bands)
                    inside = inside || b.grown(-rules["lvtn.4b"]).contains(gate);
                EXPECT_TRUE(inside) << built.sizing.name << " nfet gate at x " << gate.x0;
            }
    }
}

TEST(TemplateTest, SiteLef)
{
    std::string lef = site_lef_view("Written by a test");
    EXPECT_NE(lef.find("SITE widedrive_dbl"), std::string::npos);
    EXPECT_NE(lef.find("SYMMETRY X Y ;"), std::string::npos);
    EXPECT_NE(lef.find("SIZE 0.460 BY 5.440 ;"), std::string::npos);
    EXPECT_EQ(lef.rfind("# Written by a test", 0), 0u);
}

TEST(TemplateTest, PinsOnTracks)
{
    for (const auto& built : every_built_cell()) {
        int pins = 0;
        for (const auto& label : built.cell->labels()) {
            if (!(label.layer == layer::li1_label))
                continue;
            ++pins;
            EXPECT_EQ((label.at.x - frame::track_x0) % frame::track_x_pitch, 0) << label.text;
            EXPECT_EQ((label.at.y - frame::track_y0) % frame::track_y_pitch, 0) << label.text;
            bool covered = false;
            for (const auto& pin : built.cell->shapes_on(layer::li1_pin))
                covered = covered || (pin.x0 + pin.x1 == 2 * label.at.x && pin.y0 + pin.y1 == 2 * label.at.y);
            EXPECT_TRUE(covered) << label.text << " has no pin shape centred on its track";
        }
        EXPECT_EQ(pins, 2) << built.sizing.name;
    }
}

// The column pitch comes from the rule table, not the site pitch.
TEST(TemplateTest, ColumnPitchFromRules)
{
    auto rules = RuleTable::load(source_dir + "/tech/sky130.rules");
    EXPECT_EQ(Columns::least_pitch(rules), 430);

    std::ifstream in(source_dir + "/tech/sky130.rules");
    std::stringstream text;
    text << in.rdbuf();
    std::string wider = text.str();
    auto at = wider.find("licon.11     55");
    ASSERT_NE(at, std::string::npos);
    wider.replace(at, 15, "licon.11     65");
    EXPECT_EQ(Columns::least_pitch(RuleTable::parse(wider, "wider.rules")), 450);
}

// Ten fingers of inv_8 fit in 6 sites at the rule-driven pitch, where the site pitch
// needed 7.
TEST(TemplateTest, InverterEightInSixSites)
{
    for (const auto& built : every_built_cell())
        if (built.sizing.name == "widedrive__inv_8") {
            EXPECT_EQ(built.sizing.fingers, 10);
            EXPECT_EQ(built.sites, 6);
            return;
        }
    FAIL() << "widedrive__inv_8 is not in the sizing file";
}
