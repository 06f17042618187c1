#pragma once

#include "cells/sizing.hpp"
#include "geometry/geometry.hpp"

#include <memory>
#include <string>
#include <vector>

namespace wd {

struct NetShape {
    std::string net;
    Shape shape;
};

struct PinInfo {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
};

// A generated cell with what the views need besides its geometry
struct BuiltCell {
    CellSizing sizing;
    std::unique_ptr<Cell> cell;
    int sites = 0;
    Coord width = 0;
    std::vector<PinInfo> pins;     // in the port order of the kit's cells
    std::vector<NetShape> wiring;  // li1 and met1, each with its net
};

}  // namespace wd
