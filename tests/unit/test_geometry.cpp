#include "geometry/geometry.hpp"
#include "geometry/errors.hpp"
#include "geometry/rules.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cstdio>
#include <filesystem>
#include <memory>
#include <set>
#include <sstream>
#include <string>

using namespace wd;
namespace fs = std::filesystem;

namespace {

std::string run(const std::string& command)
{
    std::array<char, 4096> buffer{};
    std::string output;
    std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen(command.c_str(), "r"), pclose);
    if (!pipe)
        return "";
    while (fgets(buffer.data(), buffer.size(), pipe.get()))
        output += buffer.data();
    return output;
}

// What KLayout reads back from a GDS file, one line a shape or label
std::multiset<std::string> read_back(const fs::path& gds, const std::string& top)
{
    std::string command = std::string(WD_KLAYOUT_PYTHON) + " " + WD_SOURCE_DIR + "/tests/unit/gds_dump.py " +
                          gds.string() + " " + top;
    std::istringstream lines(run(command));
    std::multiset<std::string> result;
    std::string line;
    while (std::getline(lines, line))
        result.insert(line);
    return result;
}

std::multiset<std::string> expected(const Cell& cell)
{
    std::multiset<std::string> result;
    for (const auto& s : cell.flat_shapes()) {
        std::ostringstream line;
        line << "box " << s.layer.gds_layer << " " << s.layer.gds_datatype << " " << s.rect.x0 << " " << s.rect.y0
             << " " << s.rect.x1 << " " << s.rect.y1;
        result.insert(line.str());
    }
    for (const auto& l : cell.flat_labels()) {
        std::ostringstream line;
        line << "label " << l.layer.gds_layer << " " << l.layer.gds_datatype << " " << l.text << " " << l.at.x << " "
             << l.at.y;
        result.insert(line.str());
    }
    return result;
}

fs::path scratch(const std::string& name)
{
    fs::path dir = fs::temp_directory_path() / ("widedrive_test_" + name);
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

}  // namespace

TEST(Geometry, UmToNmOnGrid)
{
    EXPECT_EQ(um_to_nm(0.465), 465);
    EXPECT_EQ(um_to_nm(13.34), 13340);
    EXPECT_THROW(um_to_nm(0.4651), std::invalid_argument);
    EXPECT_THROW(um_to_nm(0.001), std::invalid_argument);
}

TEST(Geometry, GdsReadBackByKLayout)
{
    Cell top("roundtrip");
    top.add(layer::diff, {-300, 370, 2890, 835});
    top.add(layer::li1, {0, -85, 3220, 85});
    top.add(layer::met1, {605, 455, 835, 2340});
    top.add(layer::lvtn, {0, 190, 3220, 1015});
    top.add(layer::pr_boundary, {0, 0, 3220, 5440});
    top.add_label(layer::li1_label, "A", {690, 1190});
    top.add_label(layer::met1_label, "VGND", {230, 0});

    fs::path dir = scratch("roundtrip");
    write_gds(top, (dir / "roundtrip.gds").string());
    auto got = read_back(dir / "roundtrip.gds", "roundtrip");
    ASSERT_FALSE(got.empty()) << "KLayout read nothing back; is " << WD_KLAYOUT_PYTHON << " a Python with klayout?";
    EXPECT_EQ(got, expected(top));
}

// A known rectangle and where each orientation puts it, offset by (1000, 2000)
TEST(Geometry, EightOrientations)
{
    const Rect r{10, 20, 30, 60};
    const Point offset{1000, 2000};
    const std::vector<std::pair<Orientation, Rect>> cases{
        {Orientation::R0, {1010, 2020, 1030, 2060}},    {Orientation::R90, {940, 2010, 980, 2030}},
        {Orientation::R180, {970, 1940, 990, 1980}},    {Orientation::R270, {1020, 1970, 1060, 1990}},
        {Orientation::MX, {1010, 1940, 1030, 1980}},    {Orientation::MY, {970, 2020, 990, 2060}},
        {Orientation::MXR90, {1020, 2010, 1060, 2030}}, {Orientation::MYR90, {940, 1970, 980, 1990}},
    };
    ASSERT_EQ(cases.size(), all_orientations().size());
    for (const auto& [orientation, want] : cases)
        EXPECT_EQ(Transform({orientation, offset}).apply(r), want) << orientation_name(orientation);
}

// The same eight placements written as GDS instances land where KLayout puts them.
TEST(Geometry, OrientationsAgreeWithKLayout)
{
    Cell leaf("leaf");
    leaf.add(layer::met1, {10, 20, 30, 60});
    leaf.add_label(layer::met1_label, "P", {15, 50});
    Cell top("placed");
    Coord x = 0;
    for (Orientation o : all_orientations()) {
        top.add_instance(leaf, {o, {x, 500}});
        x += 1000;
    }

    fs::path dir = scratch("orientations");
    write_gds(top, (dir / "placed.gds").string());
    auto got = read_back(dir / "placed.gds", "placed");
    ASSERT_FALSE(got.empty());
    EXPECT_EQ(got, expected(top));
}

TEST(Rules, ParsesNamesAndValues)
{
    auto rules = RuleTable::parse("# comment\nlicon.1 170  # size\n\npoly.2 210\n", "test.rules");
    EXPECT_EQ(rules["licon.1"], 170);
    EXPECT_EQ(rules["poly.2"], 210);
    EXPECT_EQ(rules.size(), 2u);
}

TEST(Rules, GarbledLineNamesFileAndLine)
{
    try {
        RuleTable::parse("licon.1 170\npoly.2 0.21\n", "bad.rules");
        FAIL() << "a value in um was accepted";
    } catch (const InputError& e) {
        EXPECT_EQ(e.file(), "bad.rules");
        EXPECT_EQ(e.line(), 2);
    }
    EXPECT_THROW(RuleTable::parse("licon.1 170 180\n", "bad.rules"), InputError);
    EXPECT_THROW(RuleTable::parse("licon.1 170\nlicon.1 170\n", "bad.rules"), InputError);
    EXPECT_THROW(RuleTable::parse("# nothing\n", "empty.rules"), InputError);
}

TEST(Rules, MissingRuleNamesIt)
{
    auto rules = RuleTable::parse("licon.1 170\n", "small.rules");
    try {
        (void)rules["li.5"];
        FAIL();
    } catch (const InputError& e) {
        EXPECT_NE(std::string(e.what()).find("li.5"), std::string::npos);
        EXPECT_NE(std::string(e.what()).find("small.rules"), std::string::npos);
    }
}

TEST(Geometry, LayersHaveDistinctGdsNumbers)
{
    std::set<std::pair<int, int>> numbers;
    for (const auto& l : layer::all())
        EXPECT_TRUE(numbers.insert({l.gds_layer, l.gds_datatype}).second) << l.name;
    EXPECT_EQ(numbers.count({68, 20}), 1u);
    EXPECT_EQ(numbers.count({125, 44}), 1u);
}
