#pragma once

#include "cells/built_cell.hpp"
#include "cells/sizing.hpp"

#include <string>

namespace wd {

// Each view starts with a comment line naming the command that wrote it.
std::string cdl_view(const CellSizing& sizing, const std::string& generator_line);
std::string site_lef_view(const std::string& generator_line);
std::string lef_view(const BuiltCell& built, const std::string& generator_line);
std::string verilog_view(const CellSizing& sizing, const std::string& generator_line);

}  // namespace wd
