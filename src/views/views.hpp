#pragma once

#include "cells/built_cell.hpp"
#include "cells/sizing.hpp"
#include "liberty/liberty.hpp"

#include <optional>

#include <string>

namespace wd {

// Each view starts with a comment line naming the command that wrote it.
std::string cdl_view(const CellSizing& sizing, const std::string& generator_line);
std::string site_lef_view(const std::string& generator_line);
std::string lef_view(const BuiltCell& built, const std::string& generator_line);

// The Verilog model's path delays: the Liberty's cell_rise and cell_fall at one grid point
struct SpecifyDelays {
    std::string corner;
    double slew = 0;  // ns
    double load = 0;  // pF
    double rise = 0;  // ns
    double fall = 0;
};

// The delays of `cell` at the middle point of its tables, or nothing when the library
// has no such cell
std::optional<SpecifyDelays> specify_delays(const LibertyGroup& library, const std::string& source,
                                            const std::string& cell);

std::string verilog_view(const CellSizing& sizing, const std::string& generator_line,
                         const std::optional<SpecifyDelays>& delays);

}  // namespace wd
