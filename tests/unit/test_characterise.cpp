#include "build.hpp"
#include "cells/sizing.hpp"
#include "characterise/characterise.hpp"
#include "characterise/config.hpp"
#include "characterise/deck.hpp"
#include "characterise/kit.hpp"
#include "characterise/liberty_writer.hpp"
#include "characterise/maxcap.hpp"
#include "characterise/measure.hpp"
#include "geometry/errors.hpp"
#include "liberty/liberty.hpp"
#include "views/views.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>

using namespace wd;
namespace fs = std::filesystem;

namespace {

const std::string source_dir = WD_SOURCE_DIR;
const std::string cases = source_dir + "/tests/cases/characterise";

std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    return root ? root : "";
}

// The message of the MeasureError that parsing `output` throws
std::string measure_error(const std::string& output, const std::vector<std::string>& names)
{
    try {
        parse_measurements(output, names);
    } catch (const MeasureError& e) {
        return e.what();
    }
    return "(no error)";
}

LibertyTable table(std::vector<double> index_1, std::vector<double> index_2, double base)
{
    LibertyTable t{std::move(index_1), std::move(index_2), {}};
    for (std::size_t i = 0; i < t.index_1.size(); ++i) {
        t.values.emplace_back();
        for (std::size_t j = 0; j < t.index_2.size(); ++j)
            t.values.back().push_back(base + 0.01 * i + 0.001 * j);
    }
    return t;
}

void expect_same_values(const LibertyTable& read, const LibertyTable& written)
{
    ASSERT_EQ(read.values.size(), written.values.size());
    for (std::size_t i = 0; i < read.values.size(); ++i) {
        ASSERT_EQ(read.values[i].size(), written.values[i].size());
        for (std::size_t j = 0; j < read.values[i].size(); ++j)
            EXPECT_NEAR(read.values[i][j], written.values[i][j], 1e-10);
    }
}

CellTiming made_up_cell()
{
    CellTiming c;
    c.cell = "widedrive__inv_8";
    c.inverting = true;
    c.area = 15.0144;
    const std::vector<double> slews{0.01, 0.1, 1.5}, loads{0.0005, 0.02, 1.0};
    c.cell_rise = table(slews, loads, 0.1);
    c.cell_fall = table(slews, loads, 0.2);
    c.rise_transition = table(slews, loads, 0.3);
    c.fall_transition = table(slews, loads, 0.4);
    c.rise_power = table(slews, loads, 0.05);
    c.fall_power = table(slews, loads, 0.06);
    c.rise_capacitance = 0.0071;
    c.fall_capacitance = 0.0069;
    c.leakage_low = 0.05;
    c.leakage_high = 3.1;
    c.max_capacitance = 1.26;
    return c;
}

Corner typical()
{
    Corner c;
    c.name = "tt_025C_1v80";
    c.process = "tt";
    c.vdd = 1.8;
    c.temp = 25;
    c.lib = "views/lib/widedrive__tt_025C_1v80.lib";
    return c;
}

}  // namespace

// measurements

TEST(Measurements, ReadsEveryName)
{
    const auto values = parse_measurements("ngspice chatter\ndr_0_1 = 1.5e-11\nm_dr_0_1 = 7\nlk_0 = -2e-12\n",
                                           {"dr_0_1", "lk_0"});
    EXPECT_DOUBLE_EQ(values.at("dr_0_1"), 1.5e-11);
    EXPECT_DOUBLE_EQ(values.at("lk_0"), -2e-12);
}

TEST(Measurements, MissingNameStops)
{
    EXPECT_EQ(measure_error("dr_0_1 = 1e-11\n", {"dr_0_1", "df_0_1"}), "df_0_1: missing from the output");
}

TEST(Measurements, FailedValueStops)
{
    EXPECT_EQ(measure_error("dr_0_1 = failed\n", {"dr_0_1"}), "dr_0_1: the measurement failed");
    // ngspice's own echo of a measurement that did not exist
    EXPECT_EQ(measure_error("dr_0_1 = \n", {"dr_0_1"}), "dr_0_1: the measurement failed");
}

TEST(Measurements, GarbledLineStops)
{
    for (const char* line : {"dr_0_1 = 1.0e-1x0\n", "dr_0_1 == 1e-11\n", "dr_0_1  =  1e-11\n", "dr_0_1 = 1e-11 ps\n",
                             "dr_0_1 = nan\n", "dr_0_1\n"}) {
        const std::string message = measure_error(line, {"dr_0_1"});
        EXPECT_EQ(message.rfind("dr_0_1: garbled line", 0), 0u) << line << " gave " << message;
    }
}

TEST(Measurements, NamePrintedTwiceStops)
{
    EXPECT_EQ(measure_error("dr_0_1 = 1e-11\ndr_0_1 = 2e-11\n", {"dr_0_1"}), "dr_0_1: printed twice");
}

TEST(Measurements, ErrorLinesOfNgspice)
{
    EXPECT_EQ(first_error_line("fine\n  Error: no such vector x\nError: later\n"), "  Error: no such vector x");
    EXPECT_EQ(first_error_line("Warning: only a warning\n"), "");
}

// max_capacitance

TEST(MaxCapacitance, CrossingBetweenBracketingLoads)
{
    const std::vector<LoadPoint> rising{{1.0, 1.2}, {1.1, 1.4}, {1.2, 1.6}};
    auto load = bracketed_crossing(rising, 1.5, 1.16);
    ASSERT_TRUE(load);
    EXPECT_NEAR(*load, 1.15, 1e-12);

    // the same points in the other order
    const std::vector<LoadPoint> reversed{{1.2, 1.6}, {1.1, 1.4}, {1.0, 1.2}};
    load = bracketed_crossing(reversed, 1.5, 1.16);
    ASSERT_TRUE(load);
    EXPECT_NEAR(*load, 1.15, 1e-12);
}

TEST(MaxCapacitance, LoadsTooFarApartAreNotTaken)
{
    EXPECT_TRUE(bracketed_crossing({{1.0, 1.4}, {1.159, 1.6}}, 1.5, 1.16));
    EXPECT_FALSE(bracketed_crossing({{1.0, 1.4}, {1.161, 1.6}}, 1.5, 1.16));
    // no bracket at all
    EXPECT_FALSE(bracketed_crossing({{1.0, 1.0}, {1.1, 1.1}}, 1.5, 1.16));
    EXPECT_FALSE(bracketed_crossing({{1.0, 1.6}, {1.1, 1.7}}, 1.5, 1.16));
}

TEST(MaxCapacitance, EstimateBeyondThePoints)
{
    // on the line through the two heaviest loads
    EXPECT_NEAR(estimate_crossing({{0.5, 0.5}, {1.0, 1.0}, {0.1, 0.2}}, 1.5), 1.5, 1e-12);
    // and through the two lightest when every transition is above the target
    EXPECT_NEAR(estimate_crossing({{2.0, 2.0}, {3.0, 3.0}}, 1.5), 1.5, 1e-12);
    // a flat end doubles the heaviest load
    EXPECT_NEAR(estimate_crossing({{0.5, 1.0}, {1.0, 1.0}}, 1.5), 2.0, 1e-12);
    EXPECT_THROW(estimate_crossing({{1.0, 1.0}}, 1.5), std::invalid_argument);
}

// The kit's stated max_capacitance of a cell's output, and its transition tables
struct KitLimit {
    double stated = 0;
    LibertyTable rise, fall;
};

KitLimit kit_limit(const LibertyGroup& library, const std::string& cell, const std::string& output)
{
    const LibertyGroup* group = library.find("cell", cell);
    if (!group)
        throw LibertyError("no cell " + cell);
    const LibertyGroup& timing = only_timing_arc(*group, cell);
    return {group->child("pin", output).number("max_capacitance"), read_table(timing.child("rise_transition"), cell),
            read_table(timing.child("fall_transition"), cell)};
}

// Design review R22: our rule, applied to the kit's own tables, gives the kit's stated figure.
// At tt and ff the kit states the last load of its grid, which the sharp input does not
// bring to 1.5 ns, so there the rule may only lie past it.
TEST(MaxCapacitance, KitTablesGiveTheKitsFigure)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    int inside = 0;
    for (const std::string corner : {"tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"}) {
        const LibertyGroup library = read_liberty(kit_liberty_path(pdk_root(), corner));
        for (const std::string cell : {"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__clkinv_16"}) {
            SCOPED_TRACE(cell + " at " + corner);
            const KitLimit kit = kit_limit(library, cell, "Y");
            const double rule = table_crossing(kit.rise, kit.fall, max_capacitance_row, max_transition_ns);
            const double last_load = kit.rise.index_2.back();
            if (kit.stated < last_load * (1 - 1e-5)) {
                ++inside;
                EXPECT_NEAR(rule / kit.stated, 1, 0.02);
            } else {
                EXPECT_LT(slower_transitions(kit.rise, kit.fall, max_capacitance_row).back().transition,
                          max_transition_ns);
                EXPECT_GE(rule, kit.stated * (1 - 1e-5));
            }
        }
    }
    // the three cells at ss
    EXPECT_EQ(inside, 3);
}

// The old rule, at the largest input transition, gives about half the kit's figure at ss
TEST(MaxCapacitance, LargestInputMissesTheKitsFigure)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const LibertyGroup library = read_liberty(kit_liberty_path(pdk_root(), "ss_100C_1v60"));
    for (const std::string cell : {"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__clkinv_16"}) {
        SCOPED_TRACE(cell);
        const KitLimit kit = kit_limit(library, cell, "Y");
        const std::size_t largest = kit.rise.index_1.size() - 1;
        ASSERT_NE(largest, max_capacitance_row);
        const double old_rule = table_crossing(kit.rise, kit.fall, largest, max_transition_ns);
        EXPECT_GT(std::abs(old_rule / kit.stated - 1), 0.02);
        EXPECT_LT(old_rule, 0.6 * kit.stated);
    }
}

TEST(MaxCapacitance, SlowerEdgeOfEachLoad)
{
    // the slower edge is taken at each load, whichever table holds it
    const LibertyTable rise{{0.01, 1.5}, {0.1, 1.0}, {{0.2, 2.0}, {9, 9}}};
    const LibertyTable fall{{0.01, 1.5}, {0.1, 1.0}, {{0.5, 1.0}, {9, 9}}};
    const auto points = slower_transitions(rise, fall, 0);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].transition, 0.5);
    EXPECT_DOUBLE_EQ(points[1].transition, 2.0);
    EXPECT_NEAR(table_crossing(rise, fall, 0, 1.5), 0.1 + 0.9 * (1.0 / 1.5), 1e-12);
    EXPECT_NEAR(table_crossing(fall, rise, 0, 1.5), 0.1 + 0.9 * (1.0 / 1.5), 1e-12);

    // a missing row or a second load index is refused
    EXPECT_THROW(slower_transitions(rise, fall, 2), std::invalid_argument);
    const LibertyTable other{{0.01, 1.5}, {0.1, 1.2}, {{0.5, 1.0}, {9, 9}}};
    EXPECT_THROW(slower_transitions(rise, other, 0), std::invalid_argument);
    const LibertyTable short_row{{0.01, 1.5}, {0.1, 1.0}, {{0.5}, {9, 9}}};
    EXPECT_THROW(slower_transitions(rise, short_row, 0), std::invalid_argument);
}

// configuration and kit

TEST(SignoffLibrary, ReadsTheProjectsCellsAndCorners)
{
    const SignoffLibrary library = read_signoff_library(source_dir + "/signoff/widedrive.toml");
    ASSERT_EQ(library.cells.size(), 7u);
    EXPECT_EQ(library.cells.front(), "widedrive__inv_8");
    EXPECT_EQ(library.cells.back(), "widedrive__inv_24");
    ASSERT_EQ(library.corners.size(), 3u);
    const Corner& ss = library.corners[1];
    EXPECT_EQ(ss.name, "ss_100C_1v60");
    EXPECT_EQ(ss.process, "ss");
    EXPECT_DOUBLE_EQ(ss.vdd, 1.6);
    EXPECT_DOUBLE_EQ(ss.temp, 100);
    EXPECT_EQ(ss.res, "high");
    EXPECT_EQ(ss.lib, "views/lib/widedrive__ss_100C_1v60.lib");

    const std::string header = model_header(ss, "/pdk");
    EXPECT_NE(header.find("/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"), std::string::npos);
    EXPECT_NE(header.find("rescap/res_high__cap_high.spice"), std::string::npos);
    EXPECT_NE(header.find(".temp 100"), std::string::npos);
    EXPECT_NE(model_header(library.corners[0], "/pdk").find("rescap/res_typical__cap_typical.spice"),
              std::string::npos);
}

TEST(SignoffLibrary, CornerWithoutLibertyRefused)
{
    const fs::path dir = fs::temp_directory_path() / "widedrive_characterise_config";
    fs::create_directories(dir / "signoff");
    std::ofstream(dir / "signoff/bad.toml") << "[library]\ncells = [\"widedrive__inv_8\"]\n"
                                               "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n";
    try {
        read_signoff_library((dir / "signoff/bad.toml").string());
        FAIL() << "no error";
    } catch (const InputError& e) {
        EXPECT_NE(std::string(e.what()).find("corner tt: names no Liberty file"), std::string::npos) << e.what();
    }

    std::ofstream(dir / "signoff/bad.toml") << "[library]\ncells = [\"widedrive__inv_8\"]\n"
                                               "[[corner]]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.6\ntemp = 100\n"
                                               "res = \"high\"\nlib = [\"x.lib\"]\n";
    EXPECT_THROW(read_signoff_library((dir / "signoff/bad.toml").string()), InputError);
}

TEST(KitReference, SameNameUpToD16)
{
    for (const std::string name : {"inv_4", "inv_16", "clkbuf_16", "clkinv_16"}) {
        const KitReference reference = kit_reference("widedrive__" + name);
        EXPECT_EQ(reference.cell, "sky130_fd_sc_hd__" + name);
        EXPECT_EQ(reference.load_factor, 1.0) << name;
    }
}

TEST(KitReference, D24TakesTheKitsD16)
{
    const KitReference inverter = kit_reference("widedrive__inv_24");
    EXPECT_EQ(inverter.cell, "sky130_fd_sc_hd__inv_16");
    EXPECT_EQ(inverter.load_factor, 1.5);
    const KitReference clock = kit_reference("widedrive__clkbuf_24");
    EXPECT_EQ(clock.cell, "sky130_fd_sc_hd__clkbuf_16");
    EXPECT_EQ(clock.load_factor, 1.5);
}

TEST(KitReference, UnknownCellRefused)
{
    for (const std::string name : {"widedrive__inv_32", "widedrive__nand2_1", "sky130_fd_sc_hd__inv_8", "inv_8", ""}) {
        try {
            kit_reference(name);
            ADD_FAILURE() << name << ": no error";
        } catch (const std::invalid_argument& e) {
            EXPECT_NE(std::string(e.what()).find("unknown cell " + name + ":"), std::string::npos) << e.what();
        }
    }
}

// every cell of the library, built yet or not, finds its kit cell in the kit's tt file
TEST(KitReference, EveryLibraryCellFoundInTheKit)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    std::vector<std::string> names;
    for (const auto& cell : library_cells())
        names.push_back(cell.name);
    ASSERT_EQ(names.size(), 11u);
    const auto tables = read_reference_tables(kit_liberty_path(pdk_root(), "tt_025C_1v80"), names);
    EXPECT_EQ(tables.size(), names.size());
    for (const auto& cell : library_cells())
        EXPECT_EQ(kit_reference(cell.name).load_factor, cell.drive == 24 ? 1.5 : 1.0) << cell.name;
}

TEST(KitGrid, TakenFromTheKitCellOfTheSameName)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const auto kit = read_kit_tables(kit_liberty_path(pdk_root(), "tt_025C_1v80"), {"sky130_fd_sc_hd__inv_8"});
    const LibertyTable& grid = kit.at("sky130_fd_sc_hd__inv_8").cell_rise;
    ASSERT_EQ(grid.index_1.size(), 7u);
    ASSERT_EQ(grid.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(grid.index_1.back(), 1.5);
    EXPECT_DOUBLE_EQ(grid.index_2.front(), 0.0005);
    EXPECT_DOUBLE_EQ(grid.index_2.back(), 1.03547);

    // every one of the 49 points in exactly one transient of seven
    const auto sweeps = grid_sweeps(kit.at("sky130_fd_sc_hd__inv_8"), 1);
    ASSERT_EQ(sweeps.size(), 7u);
    std::set<std::pair<int, int>> seen;
    for (const auto& s : sweeps) {
        ASSERT_EQ(s.points.size(), 7u);
        for (const auto& p : s.points)
            seen.insert({p.row, p.column});
    }
    EXPECT_EQ(seen.size(), 49u);
}

namespace {

const std::string kit_d16 = cases + "/kit_d16.lib";

void expect_scaled(const LibertyTable& scaled, const LibertyTable& kit, double factor)
{
    EXPECT_EQ(scaled.index_1, kit.index_1);
    ASSERT_EQ(scaled.index_2.size(), kit.index_2.size());
    for (std::size_t j = 0; j < kit.index_2.size(); ++j)
        EXPECT_DOUBLE_EQ(scaled.index_2[j], factor * kit.index_2[j]);
    EXPECT_EQ(scaled.values, kit.values);
}

}  // namespace

// A D24 cell drives 1.5 times each load of the kit D16's grid, in about the D16's time at
// the original load.
TEST(KitGrid, D24TakesTheD16sLoadsTimesOneAndAHalf)
{
    const auto kit = read_kit_tables(kit_d16, {"sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__clkbuf_16"});
    const auto ours = read_reference_tables(
        kit_d16, {"widedrive__inv_16", "widedrive__inv_24", "widedrive__clkbuf_16", "widedrive__clkbuf_24"});
    for (const auto& [cell, kit_cell, factor] :
         {std::tuple<std::string, std::string, double>{"widedrive__inv_16", "sky130_fd_sc_hd__inv_16", 1.0},
          {"widedrive__inv_24", "sky130_fd_sc_hd__inv_16", 1.5},
          {"widedrive__clkbuf_16", "sky130_fd_sc_hd__clkbuf_16", 1.0},
          {"widedrive__clkbuf_24", "sky130_fd_sc_hd__clkbuf_16", 1.5}}) {
        SCOPED_TRACE(cell);
        const KitTables& grid = ours.at(cell);
        const KitTables& d16 = kit.at(kit_cell);
        expect_scaled(grid.cell_rise, d16.cell_rise, factor);
        expect_scaled(grid.cell_fall, d16.cell_fall, factor);
        expect_scaled(grid.rise_transition, d16.rise_transition, factor);
        expect_scaled(grid.fall_transition, d16.fall_transition, factor);
        // the transition tables print the grid rounded, and still count as the same grid
        EXPECT_NE(grid.cell_rise.index_2.back(), grid.rise_transition.index_2.back());
        EXPECT_TRUE(same_index(grid.cell_rise.index_2, grid.rise_transition.index_2));
    }
    EXPECT_DOUBLE_EQ(ours.at("widedrive__inv_24").cell_rise.index_2.front(), 0.00075);
    EXPECT_DOUBLE_EQ(ours.at("widedrive__inv_24").cell_rise.index_2.back(), 2.5227495);
    EXPECT_DOUBLE_EQ(ours.at("widedrive__clkbuf_24").cell_rise.index_2.back(), 2.2975305);
}

TEST(KitGrid, D24SweepsKeepTheD16sWindows)
{
    const auto ours = read_reference_tables(kit_d16, {"widedrive__inv_16", "widedrive__inv_24"});
    const auto d16 = grid_sweeps(ours.at("widedrive__inv_16"), 1);
    const auto d24 = grid_sweeps(ours.at("widedrive__inv_24"), 1);
    ASSERT_EQ(d24.size(), d16.size());
    for (std::size_t s = 0; s < d16.size(); ++s) {
        SCOPED_TRACE("sweep " + std::to_string(s));
        EXPECT_DOUBLE_EQ(d24[s].settle, d16[s].settle);
        EXPECT_DOUBLE_EQ(d24[s].step_max, d16[s].step_max);
        EXPECT_EQ(d24[s].slews, d16[s].slews);
        ASSERT_EQ(d24[s].loads.size(), d16[s].loads.size());
        for (std::size_t l = 0; l < d16[s].loads.size(); ++l) {
            EXPECT_EQ(d24[s].points[l].row, d16[s].points[l].row);
            EXPECT_EQ(d24[s].points[l].column, d16[s].points[l].column);
            EXPECT_DOUBLE_EQ(d24[s].loads[l], 1.5 * d16[s].loads[l]);
        }
    }
}

// inv_16's slower edge crosses 1.5 ns inside the grid, clkbuf_16's past its last load
TEST(KitGrid, FirstMaxCapacitanceScalesWithTheLoads)
{
    const auto ours = read_reference_tables(
        kit_d16, {"widedrive__inv_16", "widedrive__inv_24", "widedrive__clkbuf_16", "widedrive__clkbuf_24"});
    const double inverter = 0.0289986 + (1.5 - 0.05) * (1.68183 - 0.0289986) / (1.85 - 0.05);
    const double clock = 0.0276739 + (1.5 - 0.045) * (1.53169 - 0.0276739) / (1.35 - 0.045);
    EXPECT_NEAR(first_max_capacitance(ours.at("widedrive__inv_16")), inverter, 1e-12);
    EXPECT_NEAR(first_max_capacitance(ours.at("widedrive__inv_24")), 1.5 * inverter, 1e-12);
    EXPECT_NEAR(first_max_capacitance(ours.at("widedrive__clkbuf_16")), clock, 1e-12);
    EXPECT_NEAR(first_max_capacitance(ours.at("widedrive__clkbuf_24")), 1.5 * clock, 1e-12);
}

TEST(KitGrid, RealD16GridsScaled)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    for (const std::string corner : {"tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"}) {
        const std::string path = kit_liberty_path(pdk_root(), corner);
        const auto kit = read_kit_tables(path, {"sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__clkbuf_16"});
        const auto ours = read_reference_tables(path, {"widedrive__inv_24", "widedrive__clkbuf_24"});
        using Pair = std::pair<std::string, std::string>;
        for (const auto& [cell, kit_cell] : {Pair{"widedrive__inv_24", "sky130_fd_sc_hd__inv_16"},
                                             Pair{"widedrive__clkbuf_24", "sky130_fd_sc_hd__clkbuf_16"}}) {
            SCOPED_TRACE(cell + " at " + corner);
            expect_scaled(ours.at(cell).cell_rise, kit.at(kit_cell).cell_rise, 1.5);
            EXPECT_NEAR(first_max_capacitance(ours.at(cell)) / first_max_capacitance(kit.at(kit_cell)), 1.5, 1e-12);
        }
    }

    // the kit's timing tables at tt end inv_16's grid at 1.68183 pF and clkbuf_16's at 1.53169 pF
    const auto tt = read_reference_tables(kit_liberty_path(pdk_root(), "tt_025C_1v80"),
                                          {"widedrive__inv_24", "widedrive__clkbuf_24"});
    EXPECT_DOUBLE_EQ(tt.at("widedrive__inv_24").cell_rise.index_2.front(), 0.00075);
    EXPECT_DOUBLE_EQ(tt.at("widedrive__inv_24").cell_rise.index_2.back(), 2.522745);
    EXPECT_DOUBLE_EQ(tt.at("widedrive__clkbuf_24").cell_rise.index_2.back(), 2.297535);
}

TEST(KitGrid, MissingKitCellRefused)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    EXPECT_THROW(read_kit_tables(kit_liberty_path(pdk_root(), "tt_025C_1v80"), {"sky130_fd_sc_hd__inv_24"}),
                 LibertyError);
}

// Liberty

TEST(Liberty, SameIndexAllowsTheKitsRounding)
{
    EXPECT_TRUE(same_index({0.0005, 1.03547}, {0.0005, 1.035471}));
    EXPECT_TRUE(same_index({1.0}, {1.000009}));
    EXPECT_FALSE(same_index({1.0}, {1.000011}));
    EXPECT_FALSE(same_index({1.000011}, {1.0}));
    EXPECT_FALSE(same_index({0.0005, 1.0}, {0.0005}));
}

TEST(Liberty, WrittenTablesReadBack)
{
    const CellTiming cell = made_up_cell();
    const std::string text = liberty_text(typical(), {cell}, "test");
    const LibertyGroup library = parse_liberty(text, "test.lib");
    EXPECT_EQ(library.name(), "widedrive__tt_025C_1v80");
    EXPECT_DOUBLE_EQ(library.child("operating_conditions").number("voltage"), 1.8);
    EXPECT_DOUBLE_EQ(library.number("nom_temperature"), 25);

    const LibertyGroup& c = library.child("cell", "widedrive__inv_8");
    EXPECT_DOUBLE_EQ(c.number("area"), 15.0144);
    EXPECT_DOUBLE_EQ(c.number("cell_leakage_power"), (0.05 + 3.1) / 2);
    EXPECT_DOUBLE_EQ(c.child("pin", "A").number("rise_capacitance"), 0.0071);
    const LibertyGroup& y = c.child("pin", "Y");
    EXPECT_EQ(y.simple.at("function"), "(!A)");
    EXPECT_DOUBLE_EQ(y.number("max_capacitance"), 1.26);
    const LibertyGroup& timing = y.child("timing");
    EXPECT_EQ(timing.simple.at("timing_sense"), "negative_unate");
    // each table under its own name, so that a swapped edge shows
    expect_same_values(read_table(timing.child("cell_rise"), "test"), cell.cell_rise);
    expect_same_values(read_table(timing.child("cell_fall"), "test"), cell.cell_fall);
    expect_same_values(read_table(timing.child("rise_transition"), "test"), cell.rise_transition);
    expect_same_values(read_table(timing.child("fall_transition"), "test"), cell.fall_transition);
    const LibertyGroup& power = y.child("internal_power");
    expect_same_values(read_table(power.child("rise_power"), "test"), cell.rise_power);
    expect_same_values(read_table(power.child("fall_power"), "test"), cell.fall_power);
}

TEST(Liberty, GarbledFilesRefused)
{
    EXPECT_THROW(parse_liberty("library (x) { cell (a) { area : 1; }", "t"), LibertyError);
    EXPECT_THROW(parse_liberty("library (x) { area : ; }", "t"), LibertyError);
    EXPECT_THROW(parse_liberty("library (x) { } library (y) { }", "t"), LibertyError);
    const LibertyGroup bad_number = parse_liberty(
        "library (x) { t () { index_1(\"1, 2\"); index_2(\"1\"); values(\"1\", \"x\"); } }", "t");
    EXPECT_THROW(read_table(bad_number.child("t"), "t"), LibertyError);
    const LibertyGroup short_row = parse_liberty(
        "library (x) { t () { index_1(\"1, 2\"); index_2(\"1, 2\"); values(\"1, 2\", \"3\"); } }", "t");
    EXPECT_THROW(read_table(short_row.child("t"), "t"), LibertyError);
}

TEST(Liberty, SpecifyDelaysAtTheMiddlePoint)
{
    CellTiming cell = made_up_cell();
    cell.cell_rise.values[1][1] = 0.07404;
    cell.cell_fall.values[1][1] = 0.04426;
    const LibertyGroup library = parse_liberty(liberty_text(typical(), {cell}, "test"), "test.lib");

    const auto delays = specify_delays(library, "test.lib", "widedrive__inv_8");
    ASSERT_TRUE(delays);
    EXPECT_EQ(delays->corner, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(delays->slew, 0.1);
    EXPECT_DOUBLE_EQ(delays->load, 0.02);
    EXPECT_FALSE(specify_delays(library, "test.lib", "widedrive__buf_8"));

    CellSizing sizing;
    sizing.name = "widedrive__inv_8";
    sizing.cell = find_library_cell(sizing.name);
    const std::string v = verilog_view(sizing, "test", delays);
    EXPECT_NE(v.find("// tt_025C_1v80 cell_rise and cell_fall at input transition 0.1 ns and load 0.02 pF"),
              std::string::npos)
        << v;
    EXPECT_NE(v.find("(A => Y) = (0.0740, 0.0443);"), std::string::npos) << v;
}

// decks

TEST(Deck, OneThreadAndEveryMeasurementEchoed)
{
    DeckPlan plan;
    plan.cell = parse_cell_ports(".subckt widedrive__buf_8 A VGND VNB VPB VPWR X\n.ends\n", "t", "widedrive__buf_8",
                                 false);
    plan.netlist = "/x/widedrive__buf_8.spice";
    plan.header = "* models\n";
    plan.vdd = 1.8;
    Sweep sweep;
    sweep.slews = {1e-11, 2e-11};
    sweep.loads = {1e-15, 2e-15};
    sweep.points = {{0, 0}, {0, 1}};
    sweep.settle = 1e-9;
    sweep.step_max = 1e-12;
    plan.sweeps = {sweep, sweep};

    const std::string deck = characterisation_deck(plan);
    EXPECT_NE(deck.find(".option num_threads=1"), std::string::npos);
    EXPECT_NE(deck.find("set num_threads=1"), std::string::npos);
    const auto names = measurement_names(plan);
    EXPECT_EQ(names.size(), 2u + 2 * 2 * 11);
    for (const auto& name : names)
        EXPECT_NE(deck.find("echo \"" + name + " = $&m_" + name + "\""), std::string::npos) << name;
    // the buffer's output rises on the input's rising edge
    EXPECT_NE(deck.find("meas tran m_dr_0_0 trig v(a_0) val=0.9 rise=1 targ v(y_0) val=0.9 rise=1"),
              std::string::npos);

    EXPECT_THROW(parse_cell_ports(".subckt widedrive__buf_8 A VGND VNB VPB VPWR Y\n", "t", "widedrive__buf_8", false),
                 InputError);
}

// a whole run with a stand-in for ngspice that spoils one measurement

namespace {

// The error of a characterise run of widedrive__inv_8 at tt with the stand-in, which
// reads FAKE_FAULT; the variable is cleared afterwards
std::string fake_run(const fs::path& dir)
{
    CharacteriseOptions options;
    options.config = cases + "/library.toml";
    options.netlists = cases;
    options.lef = source_dir + "/views/lef";
    options.work = (dir / "work").string();
    options.out = (dir / "lib").string();
    options.pdk_root = pdk_root();
    options.ngspice = cases + "/fake_ngspice.py";
    std::string message = "(no error)";
    try {
        characterise(options);
    } catch (const std::exception& e) {
        message = e.what();
    }
    unsetenv("FAKE_FAULT");
    return message;
}

}  // namespace

class SpoiledRun : public ::testing::TestWithParam<std::string> {};

TEST_P(SpoiledRun, StopsNamingCellCornerAndPoint)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const fs::path dir = fs::temp_directory_path() / ("widedrive_spoiled_" + GetParam());
    fs::remove_all(dir);

    // the measurement at the grid's middle point
    const auto kit = read_kit_tables(kit_liberty_path(pdk_root(), "tt_025C_1v80"), {"sky130_fd_sc_hd__inv_8"});
    const auto sweeps = grid_sweeps(kit.at("sky130_fd_sc_hd__inv_8"), 1);
    std::string name;
    for (int s = 0; s < static_cast<int>(sweeps.size()); ++s)
        for (int l = 0; l < static_cast<int>(sweeps[s].points.size()); ++l)
            if (sweeps[s].points[l].row == 3 && sweeps[s].points[l].column == 3)
                name = SweepNames::transition_rise(s, l);
    ASSERT_FALSE(name.empty());
    setenv("FAKE_FAULT", (name + ":" + GetParam()).c_str(), 1);

    const std::string message = fake_run(dir);

    EXPECT_NE(message.find("widedrive__inv_8 at tt_025C_1v80, input transition 0.122474 ns and load 0.0227538 pF: " +
                           name),
              std::string::npos)
        << message;
    EXPECT_FALSE(fs::exists(dir / "lib")) << "a Liberty file was written";
}

TEST(Characterise, UnknownCellRefused)
{
    const fs::path dir = fs::temp_directory_path() / "widedrive_unknown_cell";
    fs::remove_all(dir);
    CharacteriseOptions options;
    options.config = cases + "/unknown_cell.toml";
    options.netlists = cases;
    options.work = (dir / "work").string();
    options.out = (dir / "lib").string();
    options.pdk_root = (dir / "nokit").string();
    try {
        characterise(options);
        FAIL() << "no error";
    } catch (const InputError& e) {
        EXPECT_NE(std::string(e.what()).find("unknown cell widedrive__inv_32"), std::string::npos) << e.what();
    }
    EXPECT_FALSE(fs::exists(dir / "work"));
}

namespace {

// The values of the `alter c_N = V` lines of a deck, in order: every load of every sweep
std::vector<double> deck_loads(const fs::path& deck)
{
    std::ifstream in(deck);
    std::vector<double> loads;
    std::string line;
    while (std::getline(in, line))
        if (line.rfind("alter c_", 0) == 0)
            loads.push_back(std::stod(line.substr(line.find('=') + 1)));
    return loads;
}

std::vector<std::string> deck_lines(const fs::path& deck, const std::string& start)
{
    std::ifstream in(deck);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line))
        if (line.rfind(start, 0) == 0)
            lines.push_back(line);
    return lines;
}

}  // namespace

// The decks of inv_16 and inv_24 from the real kit's inv_16: the same transients, with
// every grid and trial load of inv_24 1.5 times that of inv_16
TEST(Characterise, D24DeckLoadsTheD16sTimesOneAndAHalf)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const fs::path dir = fs::temp_directory_path() / "widedrive_d24_deck";
    fs::remove_all(dir);
    CharacteriseOptions options;
    options.config = cases + "/d16_d24.toml";
    options.netlists = cases;
    options.lef = cases;
    options.work = (dir / "work").string();
    options.out = (dir / "lib").string();
    options.pdk_root = pdk_root();
    options.ngspice = cases + "/fake_ngspice.py";
    // both decks are written before the first crash stops the run
    options.jobs = 2;
    setenv("FAKE_FAULT", ":crash", 1);
    EXPECT_THROW(characterise(options), std::runtime_error);
    unsetenv("FAKE_FAULT");

    const fs::path d16 = dir / "work/widedrive__inv_16/tt_025C_1v80/deck.sp";
    const fs::path d24 = dir / "work/widedrive__inv_24/tt_025C_1v80/deck.sp";
    const auto loads_16 = deck_loads(d16), loads_24 = deck_loads(d24);
    // 49 grid points and 14 trial loads
    ASSERT_EQ(loads_16.size(), 63u);
    ASSERT_EQ(loads_24.size(), loads_16.size());
    for (std::size_t k = 0; k < loads_16.size(); ++k)
        EXPECT_NEAR(loads_24[k] / loads_16[k], 1.5, 1e-5) << "load " << k;
    EXPECT_EQ(deck_lines(d24, "tran "), deck_lines(d16, "tran "));
    EXPECT_EQ(deck_lines(d24, "alter @vi_"), deck_lines(d16, "alter @vi_"));
}

INSTANTIATE_TEST_SUITE_P(Characterise, SpoiledRun, ::testing::Values("missing", "failed", "garbled"));

TEST(Characterise, CrashOfNgspiceStopsTheRun)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const fs::path dir = fs::temp_directory_path() / "widedrive_crashed";
    fs::remove_all(dir);
    setenv("FAKE_FAULT", ":crash", 1);
    const std::string message = fake_run(dir);
    EXPECT_NE(message.find("widedrive__inv_8 at tt_025C_1v80, the run: ngspice exited with 3"), std::string::npos)
        << message;
    EXPECT_FALSE(fs::exists(dir / "lib")) << "a Liberty file was written";
}

// the Verilog delays of `widedrive build`

namespace {

// Builds widedrive__inv_8 with the given Liberty file and returns its Verilog view
std::string built_verilog(const std::string& liberty, const std::string& name)
{
    const fs::path dir = fs::temp_directory_path() / ("widedrive_specify_" + name);
    fs::remove_all(dir);
    BuildOptions options;
    options.sizing = source_dir + "/cells/sizing.toml";
    options.rules = source_dir + "/tech/sky130.rules";
    options.root = (dir / "out").string();
    options.views = (dir / "out/views").string();
    options.liberty = liberty;
    options.cells = {"widedrive__inv_8"};
    build_library(options);
    std::ifstream in(dir / "out/views/verilog/widedrive__inv_8.v");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

TEST(BuildDelays, TakenFromTheCommittedLiberty)
{
    const std::string v = built_verilog(source_dir + "/views/lib/widedrive__tt_025C_1v80.lib", "committed");
    EXPECT_NE(v.find("specify"), std::string::npos) << v;
    EXPECT_NE(v.find("views/lib/widedrive__tt_025C_1v80.lib"), std::string::npos) << "first line: " << v;
}

TEST(BuildDelays, NoLibertyGivesNoSpecify)
{
    const std::string v = built_verilog(source_dir + "/views/lib/none.lib", "missing");
    EXPECT_EQ(v.find("specify"), std::string::npos) << v;
}

TEST(BuildDelays, GarbledLibertyStopsTheBuild)
{
    const fs::path bad = fs::temp_directory_path() / "widedrive_garbled.lib";
    std::ofstream(bad) << "library (widedrive__tt_025C_1v80) { cell (widedrive__inv_8) { area : 1; }\n";
    EXPECT_THROW(built_verilog(bad.string(), "garbled"), LibertyError);
}
