#pragma once

#include "characterise/deck.hpp"
#include "characterise/kit.hpp"

#include <string>
#include <vector>

namespace wd {

// The 49 points of a cell's grid from the kit, sorted by their window times their time
// step and cut into transients of one row's length each. `finer` divides the time step.
std::vector<Sweep> grid_sweeps(const KitTables& kit, double finer);

// The first guess of max_capacitance, from the kit's transitions on our cell's grid
double first_max_capacitance(const KitTables& kit);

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
