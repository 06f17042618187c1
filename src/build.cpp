#include "build.hpp"

#include "cells/buffer.hpp"
#include "cells/inverter.hpp"
#include "geometry/errors.hpp"
#include "geometry/rules.hpp"
#include "template/template.hpp"
#include "views/views.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>

namespace wd {

namespace fs = std::filesystem;

namespace {

void write_text(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

}  // namespace

BuiltCell build_cell(const CellSizing& sizing, const RuleTable& rules)
{
    return sizing.is_buffer() ? build_buffer(sizing, rules) : build_inverter(sizing, rules);
}

std::vector<std::string> build_library(const BuildOptions& options)
{
    const RuleTable rules = RuleTable::load(options.rules);
    std::vector<CellSizing> sizings = read_sizing(options.sizing);

    for (const auto& wanted : options.cells) {
        bool found = false;
        for (const auto& s : sizings)
            found = found || s.name == wanted;
        if (!found)
            throw InputError(options.sizing, 0, "unknown cell '" + wanted + "': the sizing file has no entry for it");
    }

    std::vector<BuiltCell> built;
    for (const auto& s : sizings) {
        if (!options.cells.empty() &&
            std::find(options.cells.begin(), options.cells.end(), s.name) == options.cells.end())
            continue;
        built.push_back(build_cell(s, rules));
    }

    // delays of the Verilog models from the committed Liberty; a cell that is not
    // characterised yet gets none, which signoff's liberty check reports
    std::optional<LibertyGroup> liberty;
    if (fs::exists(options.liberty))
        liberty = read_liberty(options.liberty);
    else
        std::cerr << "widedrive: no " << options.liberty << ", so the Verilog views have no specify block\n";
    std::vector<std::optional<SpecifyDelays>> delays;
    for (const auto& b : built) {
        delays.push_back(liberty ? specify_delays(*liberty, options.liberty, b.sizing.name) : std::nullopt);
        if (liberty && !delays.back())
            std::cerr << "widedrive: " << options.liberty << " has no cell " << b.sizing.name
                      << ", so its Verilog view has no specify block\n";
    }

    const std::string line = "Written by widedrive build from " + options.sizing + " and " + options.rules +
                             "; do not edit.";
    const std::string timed_line = "Written by widedrive build from " + options.sizing + " and " + options.liberty +
                                   "; do not edit.";
    const fs::path root(options.root), views(options.views);
    std::vector<std::string> written;
    auto text = [&](const fs::path& path, const std::string& content) {
        write_text(path, content);
        written.push_back(path.string());
    };

    text(views / "lef/widedrive_site.lef", site_lef_view(line));
    for (std::size_t k = 0; k < built.size(); ++k) {
        const BuiltCell& b = built[k];
        const std::string& name = b.sizing.name;
        text(views / "cdl" / (name + ".cdl"), cdl_view(b.sizing, line));
        text(views / "lef" / (name + ".lef"), lef_view(b, line));
        text(views / "verilog" / (name + ".v"), verilog_view(b.sizing, delays[k] ? timed_line : line, delays[k]));
        text(views / "mag" / (name + ".mag"), mag_text(*b.cell, line));
        fs::path gds = root / "build/gds" / (name + ".gds");
        fs::create_directories(gds.parent_path());
        write_gds(*b.cell, gds.string());
        written.push_back(gds.string());
    }
    return written;
}

}  // namespace wd
