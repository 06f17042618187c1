#include "kit.hpp"

#include "cells/sizing.hpp"

#include <stdexcept>

namespace wd {

namespace {

const std::string our_prefix = "widedrive__";
const std::string kit_prefix = "sky130_fd_sc_hd__";

// drive of the kit's largest inverters and buffers
constexpr int kit_largest_drive = 16;

}  // namespace

KitReference kit_reference(const std::string& cell)
{
    const LibraryCell* known = find_library_cell(cell);
    if (!known)
        throw std::invalid_argument("unknown cell " + cell + ": it is not in the library, so it has no kit cell");

    // inv and _24 for widedrive__inv_24
    const std::string suffix = "_" + std::to_string(known->drive);
    const std::string function = cell.substr(our_prefix.size(), cell.size() - our_prefix.size() - suffix.size());

    if (known->drive <= kit_largest_drive)
        return {kit_prefix + function + suffix, 1};
    return {kit_prefix + function + "_" + std::to_string(kit_largest_drive),
            static_cast<double>(known->drive) / kit_largest_drive};
}

std::string kit_liberty_path(const std::string& pdk_root, const std::string& corner)
{
    return pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib";
}

std::map<std::string, KitTables> kit_tables_of(const LibertyGroup& library, const std::string& source,
                                               const std::vector<std::string>& kit_cells)
{
    std::map<std::string, KitTables> tables;
    for (const auto& name : kit_cells) {
        const LibertyGroup* cell = library.find("cell", name);
        if (!cell)
            throw LibertyError(source + ": the kit has no cell " + name + " to take a grid from");
        const LibertyGroup& timing = only_timing_arc(*cell, source);
        KitTables k;
        k.cell_rise = read_table(timing.child("cell_rise"), source);
        k.cell_fall = read_table(timing.child("cell_fall"), source);
        k.rise_transition = read_table(timing.child("rise_transition"), source);
        k.fall_transition = read_table(timing.child("fall_transition"), source);
        for (const auto* t : {&k.cell_fall, &k.rise_transition, &k.fall_transition})
            if (!same_index(k.cell_rise.index_1, t->index_1) || !same_index(k.cell_rise.index_2, t->index_2))
                throw LibertyError(source + ": the tables of " + name + " have different grids");
        tables.emplace(name, std::move(k));
    }
    return tables;
}

std::map<std::string, KitTables> read_kit_tables(const std::string& path, const std::vector<std::string>& kit_cells)
{
    return kit_tables_of(read_liberty(path), path, kit_cells);
}

KitTables scale_loads(KitTables tables, double factor)
{
    if (!(factor > 0))
        throw std::invalid_argument("the load factor must be positive");
    for (auto* t : {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition})
        for (double& load : t->index_2)
            load *= factor;
    return tables;
}

std::map<std::string, KitTables> reference_tables(const LibertyGroup& library, const std::string& source,
                                                  const std::vector<std::string>& cells)
{
    std::vector<KitReference> references;
    std::vector<std::string> kit_cells;
    for (const auto& cell : cells) {
        references.push_back(kit_reference(cell));
        kit_cells.push_back(references.back().cell);
    }
    const auto kit = kit_tables_of(library, source, kit_cells);

    std::map<std::string, KitTables> tables;
    for (std::size_t c = 0; c < cells.size(); ++c)
        tables.emplace(cells[c], scale_loads(kit.at(references[c].cell), references[c].load_factor));
    return tables;
}

std::map<std::string, KitTables> read_reference_tables(const std::string& path, const std::vector<std::string>& cells)
{
    return reference_tables(read_liberty(path), path, cells);
}

}  // namespace wd
