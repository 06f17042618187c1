#include "geometry/geometry.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace wd;

namespace {

struct MagFile {
    std::vector<std::string> header;
    std::map<std::string, std::vector<Rect>> paint;  // in nm
    std::vector<std::string> labels, properties;
};

MagFile parse(const std::string& text)
{
    MagFile mag;
    std::istringstream lines(text);
    std::string line, section;
    while (std::getline(lines, line)) {
        if (line.rfind("<< ", 0) == 0) {
            section = line.substr(3, line.size() - 6);
            continue;
        }
        if (section.empty())
            mag.header.push_back(line);
        else if (section == "labels")
            mag.labels.push_back(line);
        else if (section == "properties")
            mag.properties.push_back(line);
        else {
            std::istringstream words(line);
            std::string rect;
            Rect r;
            words >> rect >> r.x0 >> r.y0 >> r.x1 >> r.y1;
            EXPECT_EQ(rect, "rect") << line;
            mag.paint[section].push_back({r.x0 * 5, r.y0 * 5, r.x1 * 5, r.y1 * 5});
        }
    }
    return mag;
}

// Pixels of 5 nm over a small window, each counting the rectangles that cover it
class Raster {
public:
    explicit Raster(const Rect& window) : window_(window)
    {
        counts_.assign(static_cast<std::size_t>(columns() * rows()), 0);
    }

    void add(const Rect& r)
    {
        for (Coord y = r.y0; y < r.y1; y += 5)
            for (Coord x = r.x0; x < r.x1; x += 5)
                ++counts_[index(x, y)];
    }

    void add(const std::vector<Rect>& rects)
    {
        for (const auto& r : rects)
            add(r);
    }

    // Pixels covered at all, and pixels covered more than once
    std::set<std::pair<Coord, Coord>> covered() const { return where([](int n) { return n > 0; }); }
    std::set<std::pair<Coord, Coord>> doubled() const { return where([](int n) { return n > 1; }); }

private:
    Coord columns() const { return window_.width() / 5; }
    Coord rows() const { return window_.height() / 5; }
    std::size_t index(Coord x, Coord y) const
    {
        return static_cast<std::size_t>((y - window_.y0) / 5 * columns() + (x - window_.x0) / 5);
    }

    template <typename Test>
    std::set<std::pair<Coord, Coord>> where(Test test) const
    {
        std::set<std::pair<Coord, Coord>> pixels;
        for (Coord y = 0; y < rows(); ++y)
            for (Coord x = 0; x < columns(); ++x)
                if (test(counts_[static_cast<std::size_t>(y * columns() + x)]))
                    pixels.insert({window_.x0 + 5 * x, window_.y0 + 5 * y});
        return pixels;
    }

    Rect window_;
    std::vector<int> counts_;
};

std::vector<Rect> gather(const MagFile& mag, const std::vector<std::string>& types)
{
    std::vector<Rect> rects;
    for (const auto& t : types) {
        auto found = mag.paint.find(t);
        if (found != mag.paint.end())
            rects.insert(rects.end(), found->second.begin(), found->second.end());
    }
    return rects;
}

const std::vector<std::string> diffusion_types{"nmoslvt", "scpmos", "ndiff", "pdiff", "ndiffc", "pdiffc"};
const std::vector<std::string> contact_types{"ndiffc", "pdiffc", "polycont"};

// GDS layers that Magic writes from each set of types
const std::vector<std::pair<Layer, std::vector<std::string>>>& written_from()
{
    static const std::vector<std::pair<Layer, std::vector<std::string>>> table{
        {layer::nwell, {"nwell"}},
        {layer::diff, diffusion_types},
        {layer::poly, {"nmoslvt", "scpmos", "poly", "polycont"}},
        {layer::licon, contact_types},
        {layer::li1, {"locali", "ndiffc", "pdiffc", "polycont", "viali"}},
        {layer::mcon, {"viali"}},
        {layer::met1, {"metal1", "viali"}},
    };
    return table;
}

void expect_same_layers(const Cell& cell, const MagFile& mag, const Rect& window)
{
    for (const auto& [l, types] : written_from()) {
        Raster want(window), got(window);
        want.add(cell.shapes_on(l));
        got.add(gather(mag, types));
        EXPECT_EQ(got.covered(), want.covered()) << l.name;
    }
}

// A licon and an mcon may share a tile, as Magic stacks them; nothing else overlaps.
void expect_planes_unshared(const MagFile& mag, const Rect& window)
{
    std::vector<std::vector<std::string>> planes{
        {"nwell"},
        {"nmoslvt", "scpmos", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont"},
        {"locali", "ndiffc", "pdiffc", "polycont"},
        {"locali", "viali"},
        {"metal1", "viali"}};
    for (const auto& types : planes) {
        Raster plane(window);
        plane.add(gather(mag, types));
        EXPECT_TRUE(plane.doubled().empty()) << types.front();
    }
}

// A two-stage buffer in miniature: a first-stage column, then an odd output stage whose
// last column has its poly finger in the lower row only, on an L-shaped n diffusion.
Cell buffer_like()
{
    Cell cell("buffer_like");
    cell.add(layer::pr_boundary, {0, 0, 2300, 5440});
    cell.add(layer::areaid_standardc, {0, 0, 2300, 5440});
    cell.add(layer::nwell, {-190, 1305, 2490, 4135});
    cell.add(layer::nsdm, {0, -190, 2300, 1015});
    cell.add(layer::nsdm, {0, 4425, 2300, 5630});
    cell.add(layer::psdm, {0, 1355, 2300, 4085});
    cell.add(layer::lvtn, {0, 190, 2300, 1015});
    cell.add(layer::lvtn, {0, 4425, 2300, 5250});
    cell.add(layer::npc, {0, 975, 2300, 1345});

    // diffusions, the lower n one L-shaped
    cell.add(layer::diff, {180, 370, 1700, 835});
    cell.add(layer::diff, {1700, 370, 2120, 700});
    cell.add(layer::diff, {180, 1895, 2120, 3545});
    cell.add(layer::diff, {180, 4605, 1700, 5070});

    // poly fingers; the last one stops below the pfet band
    for (Coord x : {445, 875, 1305})
        cell.add(layer::poly, {x, 240, x + 150, 5200});
    cell.add(layer::poly, {1735, 240, 1885, 1325});
    cell.add(layer::poly, {385, 995, 1885, 1325});

    // contacts with their li1 and met1
    for (Coord x : {220, 650, 1080, 1510, 1940}) {
        cell.add(layer::licon, {x, 515, x + 170, 685});
        cell.add(layer::li1, {x, 435, x + 170, 765});
        cell.add(layer::licon, {x, 2295, x + 170, 2465});
        cell.add(layer::li1, {x, 2215, x + 170, 2545});
    }
    cell.add(layer::licon, {865, 1075, 1035, 1245});
    cell.add(layer::li1, {785, 1075, 1115, 1245});
    cell.add(layer::mcon, {220, 515, 390, 685});
    cell.add(layer::mcon, {1080, 2295, 1250, 2465});
    cell.add(layer::met1, {190, 455, 1280, 2500});
    return cell;
}

const Rect buffer_window{-200, -200, 2500, 5700};

}  // namespace

TEST(MagWriter, HeaderNamesTheWriterAndTheTechnology)
{
    MagFile mag = parse(mag_text(buffer_like(), "Written by a test."));
    ASSERT_GE(mag.header.size(), 5u);
    EXPECT_EQ(mag.header[0], "magic");
    EXPECT_EQ(mag.header[1], "# Written by a test.");
    EXPECT_EQ(mag.header[2], "tech sky130A");
    EXPECT_EQ(mag.header[3], "magscale 1 2");
}

TEST(MagWriter, TypesFollowTheLayersAround)
{
    MagFile mag = parse(mag_text(buffer_like(), "test"));
    auto has = [&](const std::string& type, const Rect& r) {
        const auto& rects = mag.paint[type];
        return std::find(rects.begin(), rects.end(), r) != rects.end();
    };
    EXPECT_TRUE(has("nmoslvt", {1735, 370, 1885, 700}));
    EXPECT_TRUE(has("scpmos", {445, 1895, 595, 3545}));
    EXPECT_TRUE(has("ndiffc", {220, 515, 390, 685}));
    EXPECT_TRUE(has("pdiffc", {1940, 2295, 2110, 2465}));
    EXPECT_TRUE(has("polycont", {865, 1075, 1035, 1245}));
    EXPECT_TRUE(has("viali", {1080, 2295, 1250, 2465}));
    EXPECT_EQ(mag.paint["pdiffc"].size(), 5u);
    EXPECT_EQ(mag.paint.count("pmos"), 0u);
}

TEST(MagWriter, OddColumnAndLShapedDiffusionKeepEveryLayer)
{
    Cell cell = buffer_like();
    MagFile mag = parse(mag_text(cell, "test"));
    expect_same_layers(cell, mag, buffer_window);
    expect_planes_unshared(mag, buffer_window);
}

TEST(MagWriter, ImplantsAndMarkersBecomeHints)
{
    MagFile mag = parse(mag_text(buffer_like(), "test"));
    std::set<std::string> properties(mag.properties.begin(), mag.properties.end());
    EXPECT_EQ(properties.count("string FIXED_BBOX 0 0 460 1088"), 1u);
    EXPECT_EQ(properties.count("string MASKHINTS_PSDM 0 271 460 817"), 1u);
    EXPECT_EQ(properties.count("string MASKHINTS_NSDM 0 -38 460 203 0 885 460 1126"), 1u);
    EXPECT_EQ(properties.count("string MASKHINTS_LVTN 0 38 460 203 0 885 460 1050"), 1u);
    EXPECT_EQ(properties.count("string MASKHINTS_NPC 0 195 460 269"), 1u);
    EXPECT_EQ(properties.count("string MASKHINTS_STDCELL 0 0 460 1088"), 1u);
}

TEST(MagWriter, PinsBecomePortLabels)
{
    Cell cell("pins");
    cell.add(layer::met1, {0, -240, 2300, 240});
    cell.add(layer::met1_pin, {0, -240, 2300, 240});
    cell.add_label(layer::met1_label, "VGND", {230, 0});
    cell.add(layer::li1, {1065, 1105, 1235, 1275});
    cell.add(layer::li1_pin, {1065, 1105, 1235, 1275});
    cell.add_label(layer::li1_label, "A", {1150, 1190});
    cell.add_label(layer::li1_label, "note", {100, 100});
    MagFile mag = parse(mag_text(cell, "test"));
    std::vector<std::string> want{
        "rlabel metal1 s 0 -48 460 48 0 VGND", "port 2 nsew",
        "rlabel locali s 213 221 247 255 0 A", "port 1 nsew",
        "rlabel metal1 s 46 0 46 0 0 VGND", "port 2 nsew",
        "rlabel locali s 20 20 20 20 0 note"};
    EXPECT_EQ(mag.labels, want);
}

TEST(MagWriter, RefusesWhatMagicCannotHold)
{
    auto refused = [](const std::function<void(Cell&)>& change, const std::string& reason) {
        Cell cell = buffer_like();
        change(cell);
        try {
            mag_text(cell, "test");
            ADD_FAILURE() << "accepted: " << reason;
        } catch (const std::logic_error& e) {
            EXPECT_NE(std::string(e.what()).find(reason), std::string::npos) << e.what();
        }
    };
    refused([](Cell& c) { c.add(layer::licon, {220, 4755, 390, 4925}); }, "has no li1 over it");
    refused([](Cell& c) { c.add(layer::diff, {100, 1050, 300, 1150}); }, "neither nsdm nor psdm");
    refused([](Cell& c) { c.add(layer::nsdm, {180, 2000, 400, 2100}); }, "is under both nsdm and psdm");
    refused([](Cell& c) { c.add(layer::nwell, {180, 370, 400, 500}); }, "n diffusion at (0.180, 0.370) um is inside");
    refused([](Cell& c) { c.add(layer::licon, {220, 2975, 400, 3145}); }, "is not 0.170 um square");
    refused(
        [](Cell& c) {
            c.add(layer::licon, {445, 2975, 615, 3145});
            c.add(layer::li1, {445, 2975, 615, 3145});
        },
        "is on a gate");
    refused([](Cell& c) { c.add(Layer{"met2", 69, 20, ""}, {0, 0, 460, 460}); }, "no Magic type for layer met2");
    refused([](Cell& c) { c.add(layer::li1_pin, {3000, 0, 3170, 170}); }, "has no label");
    refused([](Cell& c) { c.add(layer::pr_boundary, {0, 0, 460, 5440}); }, "more than one prBoundary");
    refused([](Cell& c) { c.add(layer::li1, {0, 0, 3, 5}); }, "off the 5 nm grid");
}
