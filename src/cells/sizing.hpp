#pragma once

#include "geometry/geometry.hpp"

#include <map>
#include <string>
#include <vector>

namespace wd {

enum class Function { inverter, buffer };

struct LibraryCell {
    std::string name;
    Function function;
    bool clock;
    int drive;
};

// The cells of the first release, whether built yet or not
const std::vector<LibraryCell>& library_cells();
const LibraryCell* find_library_cell(const std::string& name);

// Fingers and device widths of one stage. Fingers from nfets up have a pfet only.
struct StageSizing {
    int fingers = 0;
    int nfets = 0;
    Coord wn = 0;
    Coord wp = 0;
};

// The output stage's keys sit at the top of a cell's entry, and a buffer's first stage
// in its table `first`. Key lines of the first stage are kept as "first.KEY".
struct CellSizing {
    std::string name;
    const LibraryCell* cell = nullptr;
    int fingers = 0;
    int nfets = 0;
    Coord wn = 0;
    Coord wp = 0;
    bool has_first = false;
    StageSizing first;
    std::string gate_contacts;  // "lower" or "both"
    std::string strap;          // "met1"
    std::string source_tabs = "none";  // "none" or "met1", on the pfet sources
    std::string file;
    long line = 0;
    std::map<std::string, long> key_lines;

    StageSizing output() const { return {fingers, nfets, wn, wp}; }
    bool is_buffer() const { return cell->function == Function::buffer; }
    long line_of(const std::string& key) const
    {
        auto it = key_lines.find(key);
        return it == key_lines.end() ? line : it->second;
    }
};

std::vector<CellSizing> read_sizing(const std::string& path);
std::vector<CellSizing> parse_sizing(const std::string& text, const std::string& path);

}  // namespace wd
