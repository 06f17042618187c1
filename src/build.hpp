#pragma once

#include "cells/built_cell.hpp"
#include "geometry/rules.hpp"

#include <string>
#include <vector>

namespace wd {

struct BuildOptions {
    std::string sizing = "cells/sizing.toml";
    std::string rules = "tech/sky130.rules";
    std::string root = ".";            // build/gds goes below this folder
    std::string views = "views";       // and the text views below this one
    std::string liberty = "views/lib/widedrive__tt_025C_1v80.lib";  // the Verilog's delays
    std::vector<std::string> cells;    // empty: every cell of the sizing file
};

// An inverter or a buffer, by the cell's function
BuiltCell build_cell(const CellSizing& sizing, const RuleTable& rules);

// Builds every requested cell in memory, then writes all views. Any input error is
// thrown before the first file is written.
std::vector<std::string> build_library(const BuildOptions& options);

}  // namespace wd
