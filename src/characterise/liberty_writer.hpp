#pragma once

#include "characterise/config.hpp"
#include "liberty/liberty.hpp"

#include <string>
#include <vector>

namespace wd {

// What the characteriser found for one cell at one corner, in the kit's units:
// ns, pF, pJ for the energy of an output edge, nW for leakage.
struct CellTiming {
    std::string cell;
    bool inverting = false;
    double area = 0;  // um2
    LibertyTable cell_rise, cell_fall, rise_transition, fall_transition;
    LibertyTable rise_power, fall_power;
    double rise_capacitance = 0;
    double fall_capacitance = 0;
    double leakage_low = 0;   // input low
    double leakage_high = 0;
    double max_capacitance = 0;
};

std::string liberty_text(const Corner& corner, const std::vector<CellTiming>& cells, const std::string& generator_line);

}  // namespace wd
