#pragma once

#include "liberty/liberty.hpp"

#include <map>
#include <string>
#include <vector>

namespace wd {

// The timing tables of one kit cell. Our cell takes its grid, and its delays and
// transitions size the time windows of our decks.
struct KitTables {
    LibertyTable cell_rise, cell_fall, rise_transition, fall_transition;
};

// The kit cell whose grid one of our cells takes, and the factor on that grid's loads
struct KitReference {
    std::string cell;
    double load_factor = 1;
};

// The kit cell of the same name (sky130_fd_sc_hd__inv_8 for widedrive__inv_8), or for a
// drive past the kit's D16 the kit's D16 of the same function with its loads scaled by
// drive over 16. A cell outside the library is refused.
KitReference kit_reference(const std::string& cell);
std::string kit_liberty_path(const std::string& pdk_root, const std::string& corner);

// Tables of the named kit cells in one Liberty file; every table of a cell must share
// one grid.
std::map<std::string, KitTables> read_kit_tables(const std::string& path, const std::vector<std::string>& kit_cells);
std::map<std::string, KitTables> kit_tables_of(const LibertyGroup& library, const std::string& source,
                                               const std::vector<std::string>& kit_cells);

// A kit cell's tables with every load of index_2 multiplied by `factor`. The delays and
// transitions stay, as a cell of `factor` times the current drives the scaled load in
// about the time that the kit cell drives the original.
KitTables scale_loads(KitTables tables, double factor);

// The kit's tables on the grid of each of our named cells, keyed by our cell's name
std::map<std::string, KitTables> reference_tables(const LibertyGroup& library, const std::string& source,
                                                  const std::vector<std::string>& cells);
std::map<std::string, KitTables> read_reference_tables(const std::string& path, const std::vector<std::string>& cells);

}  // namespace wd
