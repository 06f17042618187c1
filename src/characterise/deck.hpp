#pragma once

#include <string>
#include <vector>

namespace wd {

// Ports of an extracted cell, in the order of its .subckt line
struct CellPorts {
    std::string cell;
    std::vector<std::string> ports;
    std::string input;
    std::string output;
    bool inverting = false;
};

// The .subckt line of `cell` in an extracted netlist. The cell has one input A and one
// output, Y for an inverter and X for a buffer, and the four supply pins.
CellPorts read_cell_ports(const std::string& netlist_path, const std::string& cell, bool inverting);
CellPorts parse_cell_ports(const std::string& netlist, const std::string& source, const std::string& cell,
                           bool inverting);

// One grid point of a sweep's instance, or row -1 for a load outside the grid
struct GridPoint {
    int row = -1;     // index_1, the input transition
    int column = -1;  // index_2, the load
};

// One transient. Each instance has an input of its own, which rises and then falls as a
// straight ramp, and drives a load of its own. Times are in seconds, loads in farads.
struct Sweep {
    std::vector<double> slews;    // 20% to 80% of each instance's input ramp
    std::vector<double> loads;
    std::vector<GridPoint> points;
    double settle = 0;            // time after each input ramp for the outputs to settle
    double step_max = 0;
};

// Times of one instance in a sweep: its input starts to rise at `start`, starts to fall
// at `second`, and its last window ends at `end`.
struct RampTimes {
    double start, ramp, second, end;
};
RampTimes ramp_times(const Sweep& sweep, int instance);

struct DeckPlan {
    CellPorts cell;
    std::string netlist;          // absolute path of the extracted netlist
    std::string header;           // model lines of the corner
    double vdd = 0;
    bool leakage = true;          // two operating points, input low and high, before the sweeps
    std::vector<Sweep> sweeps;    // all with the same number of instances
};

// The measurements of one sweep, instance by instance, in the ramp's units:
// seconds, coulombs (charge drawn through a source) and volts.
struct SweepNames {
    static std::string delay_rise(int sweep, int load);
    static std::string delay_fall(int sweep, int load);
    static std::string transition_rise(int sweep, int load);
    static std::string transition_fall(int sweep, int load);
    static std::string charge_rise(int sweep, int load);    // from VPWR, over the output's rising edge
    static std::string charge_fall(int sweep, int load);
    static std::string load_charge_rise(int sweep, int load);  // into the load over the output's rising edge
    static std::string settled_rise(int sweep, int load);   // output at the end of its rising edge's window
    static std::string settled_fall(int sweep, int load);
    static std::string input_charge_rise(int sweep, int load);  // into A during its rising ramp
    static std::string input_charge_fall(int sweep, int load);
    static std::string leakage(bool input_high);            // watts from every source, instance 0
};

std::string characterisation_deck(const DeckPlan& plan);
std::vector<std::string> measurement_names(const DeckPlan& plan);

// What a measurement name stands for: the sweep and load it belongs to, or -1
struct NamedPoint {
    std::string figure;
    int sweep = -1;
    int load = -1;
};
NamedPoint point_of(const std::string& name);

}  // namespace wd
