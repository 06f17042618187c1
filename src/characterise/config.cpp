#include "config.hpp"

#include "geometry/errors.hpp"

#include <toml++/toml.hpp>

#include <filesystem>
#include <sstream>

namespace wd {

namespace fs = std::filesystem;

namespace {

long line_of(const toml::node& node) { return static_cast<long>(node.source().begin.line); }

std::string text(const toml::table& table, const char* key, const std::string& file)
{
    const toml::node* node = table.get(key);
    if (!node)
        return "";
    auto value = node->value_exact<std::string>();
    if (!value)
        throw InputError(file, line_of(*node), std::string(key) + " must be a string");
    return *value;
}

double number(const toml::node& node, const char* key, const std::string& file)
{
    if (auto f = node.value_exact<double>())
        return *f;
    if (auto i = node.value_exact<std::int64_t>())
        return static_cast<double>(*i);
    throw InputError(file, line_of(node), std::string(key) + " must be a number");
}

void read_file(const fs::path& path, const fs::path& root, SignoffLibrary& library, int depth)
{
    if (depth > 8)
        throw InputError(path.string(), 0, "includes nest deeper than 8 files");
    const std::string file = path.string();
    toml::table top;
    try {
        top = toml::parse(read_input(file, "signoff configuration"), file);
    } catch (const toml::parse_error& e) {
        throw InputError(file, static_cast<long>(e.source().begin.line), std::string(e.description()));
    }

    if (const toml::node* include = top.get("include")) {
        auto name = include->value_exact<std::string>();
        if (!name)
            throw InputError(file, line_of(*include), "include must be a string");
        read_file(root / *name, root, library, depth + 1);
    }

    if (const toml::node* node = top.get("library")) {
        const toml::table* table = node->as_table();
        if (!table)
            throw InputError(file, line_of(*node), "[library] must be a table");
        if (const toml::node* cells = table->get("cells")) {
            const toml::array* list = cells->as_array();
            if (!list)
                throw InputError(file, line_of(*cells), "cells must be a list of names");
            for (const auto& cell : *list) {
                auto name = cell.value_exact<std::string>();
                if (!name)
                    throw InputError(file, line_of(cell), "cells must be a list of names");
                library.cells.push_back(*name);
            }
        }
    }

    const toml::node* corners = top.get("corner");
    if (!corners)
        return;
    const toml::array* list = corners->as_array();
    if (!list)
        throw InputError(file, line_of(*corners), "corner must be an array of tables");
    for (const auto& item : *list) {
        const toml::table* entry = item.as_table();
        if (!entry)
            throw InputError(file, line_of(item), "corner must be an array of tables");
        const std::string name = text(*entry, "name", file);
        if (name.empty())
            throw InputError(file, line_of(item), "a corner has no name");
        Corner* corner = nullptr;
        for (auto& c : library.corners)
            if (c.name == name)
                corner = &c;
        if (!corner) {
            library.corners.push_back(Corner{});
            corner = &library.corners.back();
            corner->name = name;
        }
        if (auto process = text(*entry, "process", file); !process.empty())
            corner->process = process;
        if (auto res = text(*entry, "res", file); !res.empty())
            corner->res = res;
        if (auto cap = text(*entry, "cap", file); !cap.empty())
            corner->cap = cap;
        if (const toml::node* vdd = entry->get("vdd"))
            corner->vdd = number(*vdd, "vdd", file);
        if (const toml::node* temp = entry->get("temp"))
            corner->temp = number(*temp, "temp", file);
        if (const toml::node* lib = entry->get("lib")) {
            const toml::array* files = lib->as_array();
            if (!files || files->size() != 1 || !files->front().value_exact<std::string>())
                throw InputError(file, line_of(*lib), "corner " + name + ": lib must name exactly one Liberty file");
            corner->lib = *files->front().value_exact<std::string>();
        }
    }
}

}  // namespace

SignoffLibrary read_signoff_library(const std::string& path)
{
    SignoffLibrary library;
    const fs::path file(path);
    // paths in a signoff configuration are relative to the project's root, the folder above signoff/
    const fs::path root = file.parent_path().parent_path();
    read_file(file, root, library, 0);
    if (library.cells.empty())
        throw InputError(path, 0, "[library] names no cells");
    if (library.corners.empty())
        throw InputError(path, 0, "no [[corner]] entries");
    for (const auto& c : library.corners) {
        const std::string what = "corner " + c.name + ": ";
        if (c.process.empty() || c.vdd <= 0)
            throw InputError(path, 0, what + "needs a process and a positive vdd");
        if (c.lib.empty())
            throw InputError(path, 0, what + "names no Liberty file");
        for (const auto* value : {&c.res, &c.cap})
            if (*value != "nom" && *value != "low" && *value != "high")
                throw InputError(path, 0, what + "res and cap are low, nom or high, not " + *value);
        // the combined library pairs a non-nominal res only with a non-nominal cap
        if ((c.res == "nom") != (c.cap == "nom"))
            throw InputError(path, 0, what + "res and cap are both nominal or both low or high");
        if (c.process != "tt" && c.process != "ss" && c.process != "ff" && c.process != "sf" && c.process != "fs")
            throw InputError(path, 0, what + "unknown process '" + c.process + "'");
    }
    return library;
}

std::string model_header(const Corner& corner, const std::string& pdk_root)
{
    const std::string combined = pdk_root + "/sky130A/libs.tech/combined/";
    auto rescap = [](const std::string& level) { return level == "nom" ? std::string("typical") : level; };
    std::ostringstream h;
    h << "* models of corner " << corner.name << "\n"
      << ".param MC_MM_SWITCH=0\n"
      << ".param MC_PR_SWITCH=0\n"
      << ".param corner_factor=1\n"
      << ".param process_mc_factor=1\n"
      << ".param mismatch_factor=1\n"
      << ".include " << combined << "continuous/parameters_fet_" << corner.process << ".spice\n"
      << ".include " << combined << "continuous/parameters_res_" << corner.res << ".spice\n"
      << ".include " << combined << "continuous/parameters_cap_" << corner.cap << ".spice\n";
    for (const char* part : {"global", "fet", "bjt", "diodes", "resistors", "capacitors"})
        h << ".include " << combined << "continuous/models_" << part << ".spice\n";
    h << ".include " << combined << "corners/" << corner.process << ".spice\n"
      << ".include " << combined << "corners/" << corner.process << "/specialized_cells.spice\n"
      << ".include " << combined << "rescap/res_" << rescap(corner.res) << "__cap_" << rescap(corner.cap) << ".spice\n"
      << ".include " << combined << "rescap/res_" << rescap(corner.res) << "__cap_" << rescap(corner.cap)
      << "__lin.spice\n"
      << ".temp " << corner.temp << "\n";
    return h.str();
}

}  // namespace wd
