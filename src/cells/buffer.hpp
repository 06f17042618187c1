#pragma once

#include "cells/built_cell.hpp"
#include "geometry/rules.hpp"

namespace wd {

BuiltCell build_buffer(const CellSizing& sizing, const RuleTable& rules);

}  // namespace wd
