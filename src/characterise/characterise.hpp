#pragma once

#include "characterise/deck.hpp"
#include "characterise/kit.hpp"

#include <string>
#include <vector>

namespace wd {

// The 49 points of a kit cell's grid, sorted by their window times their time step and
// cut into transients of one row's length each. `finer` divides the time step.
std::vector<Sweep> grid_sweeps(const KitTables& kit, double finer);

struct CharacteriseOptions {
    std::string config = "signoff/widedrive.toml";
    std::string netlists = "build/extracted";   // CELL.spice from `signoff extract`
    std::string lef = "views/lef";               // CELL.lef, for the area
    std::string work = "build/characterise";     // a run folder for each cell and corner
    std::string out;                             // empty: each corner's Liberty path in the configuration
    std::string pdk_root;
    std::string ngspice = "ngspice";
    int jobs = 1;
    double finer = 1;  // divides every time step, to see how far the tables move
};

// Characterises every cell of the configuration at every corner and writes one Liberty
// file per corner. Any failed run throws before a Liberty file is written.
std::vector<std::string> characterise(const CharacteriseOptions& options);

}  // namespace wd
