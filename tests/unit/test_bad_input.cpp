#include "build.hpp"
#include "geometry/errors.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

using namespace wd;
namespace fs = std::filesystem;

namespace {

const std::string source_dir = WD_SOURCE_DIR;

const char* good_entry = R"([widedrive__inv_8]
fingers = 10
wn = 0.465
wp = 0.80
gate_contacts = "both"
strap = "met1"
)";

struct Attempt {
    std::string message;
    std::string file;
    long line = -1;
    bool wrote_nothing = false;
};

// Runs a build into an empty folder and reports the error it gave
Attempt build_with(const std::string& sizing_text, const std::string& rules_path = source_dir + "/tech/sky130.rules",
                   std::vector<std::string> cells = {})
{
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    fs::path dir = fs::temp_directory_path() / ("widedrive_bad_input_" + std::string(test->name()));
    fs::remove_all(dir);
    fs::create_directories(dir / "out");
    fs::path sizing = dir / "sizing.toml";
    std::ofstream(sizing) << sizing_text;

    BuildOptions options;
    options.sizing = sizing.string();
    options.rules = rules_path;
    options.root = (dir / "out").string();
    options.views = (dir / "out" / "views").string();
    options.cells = std::move(cells);
    Attempt attempt;
    try {
        build_library(options);
        attempt.message = "(no error)";
    } catch (const InputError& e) {
        attempt.message = e.what();
        attempt.file = e.file();
        attempt.line = e.line();
    }
    attempt.wrote_nothing = fs::is_empty(dir / "out");
    return attempt;
}

// The build stopped with this text at this line of the sizing file and wrote nothing.
void expect_refused(const Attempt& a, const std::string& text, long line)
{
    EXPECT_NE(a.message.find(text), std::string::npos) << a.message;
    EXPECT_EQ(a.line, line) << a.message;
    EXPECT_TRUE(a.wrote_nothing) << a.message;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

}  // namespace

TEST(BadInput, GoodEntryBuilds)
{
    auto a = build_with(good_entry);
    EXPECT_EQ(a.message, "(no error)");
    EXPECT_FALSE(a.wrote_nothing);
}

TEST(BadInput, GarbledSizingFile)
{
    auto a = build_with(replaced(good_entry, "wp = 0.80", "wp = = 0.80"));
    EXPECT_NE(a.file.find("sizing.toml"), std::string::npos) << a.message;
    expect_refused(a, "", 4);
}

TEST(BadInput, MissingKey)
{
    expect_refused(build_with(replaced(good_entry, "wn = 0.465\n", "")), "missing key 'wn'", 1);
}

TEST(BadInput, UnknownCellInSizingFile)
{
    expect_refused(build_with(replaced(good_entry, "widedrive__inv_8", "widedrive__nand_2")),
                   "unknown cell 'widedrive__nand_2'", 1);
}

TEST(BadInput, UnknownCellAsked)
{
    auto a = build_with(good_entry, source_dir + "/tech/sky130.rules", {"widedrive__inv_9"});
    EXPECT_NE(a.message.find("unknown cell 'widedrive__inv_9'"), std::string::npos) << a.message;
    EXPECT_TRUE(a.wrote_nothing);
}

TEST(BadInput, RuleMissingFromTable)
{
    fs::path rules = fs::temp_directory_path() / "widedrive_missing_rule.rules";
    fs::remove(rules);
    {
        std::ifstream in(source_dir + "/tech/sky130.rules");
        std::ofstream out(rules);
        std::string line;
        while (std::getline(in, line))
            if (line.rfind("licon.14", 0) != 0)
                out << line << "\n";
    }
    auto a = build_with(good_entry, rules.string());
    EXPECT_NE(a.message.find("licon.14"), std::string::npos) << a.message;
    EXPECT_NE(a.file.find("widedrive_missing_rule.rules"), std::string::npos) << a.message;
    EXPECT_TRUE(a.wrote_nothing);
}

// The first gate edge lies 0.40 um from the cell edge at the least column pitch.
TEST(BadInput, RuleTableLeavesNoRoomForHvtpSpacing)
{
    auto with_hvtp = [](const std::string& value) {
        fs::path rules = fs::temp_directory_path() / ("widedrive_hvtp_" + value + ".rules");
        std::ifstream in(source_dir + "/tech/sky130.rules");
        std::ofstream out(rules);
        std::string line;
        while (std::getline(in, line))
            out << (line.rfind("hvtp.4", 0) == 0 ? "hvtp.4 " + value : line) << "\n";
        return rules.string();
    };
    auto a = build_with(good_entry, with_hvtp("405"));
    EXPECT_NE(a.message.find("hvtp.4"), std::string::npos) << a.message;
    EXPECT_NE(a.file.find("widedrive_hvtp_405.rules"), std::string::npos) << a.message;
    EXPECT_TRUE(a.wrote_nothing);

    EXPECT_EQ(build_with(good_entry, with_hvtp("400")).message, "(no error)");
}

// design review R11
TEST(BadInput, LvtWidthBelowBin)
{
    expect_refused(build_with(replaced(good_entry, "wn = 0.465", "wn = 0.41")), "below 0.420 um", 3);

    auto least = build_with(replaced(good_entry, "wn = 0.465", "wn = 0.42"));
    EXPECT_EQ(least.message, "(no error)");
}

// design review R8: 60 fingers make 30 columns and 30 sites
TEST(BadInput, ThirtySitesRefused)
{
    expect_refused(build_with(replaced(good_entry, "fingers = 10", "fingers = 60")), "30 sites wide", 2);

    auto widest = build_with(replaced(good_entry, "fingers = 10", "fingers = 58"));
    EXPECT_EQ(widest.message, "(no error)");
}

TEST(BadInput, OffGridAndZeroFingers)
{
    EXPECT_EQ(build_with(replaced(good_entry, "wp = 0.80", "wp = 0.803")).line, 4);
    expect_refused(build_with(replaced(good_entry, "fingers = 10", "fingers = 0")), "at least 1", 2);
    EXPECT_EQ(build_with(replaced(good_entry, "fingers = 10", "fingers = 2.5")).line, 2);
    EXPECT_EQ(build_with(replaced(good_entry, "strap = \"met1\"", "strap = \"met3\"")).line, 6);
    EXPECT_EQ(build_with(replaced(good_entry, "fingers = 10", "fingers = 9")).message, "(no error)");
}

// The pfet contacts' li1 keeps li.3 from the gate bus up to wp = 1.205 um.
TEST(BadInput, PfetWidthUnderTheGateBus)
{
    EXPECT_EQ(build_with(replaced(good_entry, "wp = 0.80", "wp = 1.205")).message, "(no error)");
    expect_refused(build_with(replaced(good_entry, "wp = 0.80", "wp = 1.21")), "keeps li.3 from the gate bus", 4);
}

namespace {

const char* buffer_entry = R"([widedrive__buf_8]
fingers = 10
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"

[widedrive__buf_8.first]
fingers = 4
wn = 0.465
wp = 0.655
)";

}  // namespace

TEST(BadInput, BufferEntryBuilds)
{
    EXPECT_EQ(build_with(buffer_entry).message, "(no error)");
}

TEST(BadInput, BufferWithoutFirstStage)
{
    std::string text = buffer_entry;
    text = text.substr(0, text.find("\n[widedrive__buf_8.first]"));
    expect_refused(build_with(text), "needs its first stage", 1);
}

TEST(BadInput, BufferFirstStageWithoutFingers)
{
    expect_refused(build_with(replaced(buffer_entry, "fingers = 4", "fingers = 0")), "'first.fingers' must be", 9);
    expect_refused(build_with(replaced(buffer_entry, "fingers = 4\n", "")), "missing key 'first.fingers'", 8);
    expect_refused(build_with(replaced(buffer_entry, "wp = 0.655", "wp = 0.40")), "first.wp 0.400 um", 11);
    expect_refused(build_with(replaced(buffer_entry, "wn = 0.465\nwp = 0.655", "wn = 0.465\nwp = 0.655\nratio = 3")),
                   "unknown key 'first.ratio'", 12);
}

TEST(BadInput, InverterWithFirstStage)
{
    std::string text = replaced(buffer_entry, "[widedrive__buf_8]", "[widedrive__inv_8]");
    text = replaced(text, "[widedrive__buf_8.first]", "[widedrive__inv_8.first]");
    expect_refused(build_with(text), "an inverter has no first stage", 8);
}

// Two first-stage columns and 27 output columns need 30 sites; 26 output columns fit.
TEST(BadInput, BufferOfThirtySitesRefused)
{
    expect_refused(build_with(replaced(buffer_entry, "fingers = 10", "fingers = 54")), "30 sites wide", 2);
    EXPECT_EQ(build_with(replaced(buffer_entry, "fingers = 10", "fingers = 52")).message, "(no error)");
}

// nfets runs from 1 to fingers, in the output stage and in a first stage
TEST(BadInput, NfetsOutsideOneToFingers)
{
    auto output = [](const std::string& value) {
        return build_with(replaced(good_entry, "fingers = 10\n", "fingers = 10\nnfets = " + value + "\n"));
    };
    expect_refused(output("0"), "'nfets' must be a whole number from 1 to fingers (10)", 3);
    expect_refused(output("11"), "'nfets' must be a whole number from 1 to fingers (10)", 3);
    expect_refused(output("9.5"), "'nfets' must be", 3);
    expect_refused(output("\"8\""), "'nfets' must be", 3);
    EXPECT_EQ(output("10").message, "(no error)");
    EXPECT_EQ(output("1").message, "(no error)");

    auto first = [](const std::string& value) {
        return build_with(replaced(buffer_entry, "fingers = 4\n", "fingers = 4\nnfets = " + value + "\n"));
    };
    expect_refused(first("0"), "'first.nfets' must be a whole number from 1 to first.fingers (4)", 10);
    expect_refused(first("5"), "'first.nfets' must be a whole number from 1 to first.fingers (4)", 10);
    expect_refused(first("2.5"), "'first.nfets' must be", 10);
    expect_refused(first("\"2\""), "'first.nfets' must be", 10);
    EXPECT_EQ(first("4").message, "(no error)");
    EXPECT_EQ(first("1").message, "(no error)");
}

// With wn = 0.465 um the strap poly sits 0.16 um above the nfet diffusion, where a
// finger without an nfet starts its poly.
TEST(BadInput, PolyOfFingerWithoutNfetNearTheDiffusion)
{
    auto with_poly4 = [](const std::string& value) {
        fs::path rules = fs::temp_directory_path() / ("widedrive_poly4_" + value + ".rules");
        std::ifstream in(source_dir + "/tech/sky130.rules");
        std::ofstream out(rules);
        std::string line;
        while (std::getline(in, line))
            out << (line.rfind("poly.4", 0) == 0 ? "poly.4 " + value : line) << "\n";
        return rules.string();
    };
    const std::string fewer = replaced(good_entry, "fingers = 10\n", "fingers = 10\nnfets = 8\n");
    expect_refused(build_with(fewer, with_poly4("161")), "closer than poly.4", 4);
    EXPECT_EQ(build_with(fewer, with_poly4("160")).message, "(no error)");
    EXPECT_EQ(build_with(good_entry, with_poly4("161")).message, "(no error)");
}

TEST(BadInput, SourceTabs)
{
    auto with = [](const std::string& value) {
        return build_with(std::string(good_entry) + "source_tabs = " + value + "\n");
    };
    EXPECT_EQ(with("\"met1\"").message, "(no error)");
    EXPECT_EQ(with("\"none\"").message, "(no error)");
    expect_refused(with("\"met2\""), "'source_tabs' must be one of met1, none", 7);
    expect_refused(with("1"), "'source_tabs' must be one of", 7);
}
