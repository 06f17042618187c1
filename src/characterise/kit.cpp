#include "kit.hpp"


namespace wd {

std::string kit_cell_name(const std::string& cell)
{
    const std::string prefix = "widedrive__";
    if (cell.compare(0, prefix.size(), prefix) != 0)
        throw std::invalid_argument("cell " + cell + " does not start with " + prefix);
    return "sky130_fd_sc_hd__" + cell.substr(prefix.size());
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

}  // namespace wd
