#pragma once

#include "liberty/liberty.hpp"

#include <map>
#include <string>
#include <vector>

namespace wd {

// The timing tables of one kit cell. Our cell of the same name takes its grid, and its
// delays and transitions size the time windows of our decks.
struct KitTables {
    LibertyTable cell_rise, cell_fall, rise_transition, fall_transition;
};

// sky130_fd_sc_hd__inv_8 for widedrive__inv_8
std::string kit_cell_name(const std::string& cell);
std::string kit_liberty_path(const std::string& pdk_root, const std::string& corner);

// Tables of the named kit cells in one Liberty file; every table of a cell must share
// one grid.
std::map<std::string, KitTables> read_kit_tables(const std::string& path, const std::vector<std::string>& kit_cells);
std::map<std::string, KitTables> kit_tables_of(const LibertyGroup& library, const std::string& source,
                                               const std::vector<std::string>& kit_cells);

}  // namespace wd
