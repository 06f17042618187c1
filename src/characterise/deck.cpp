#include "deck.hpp"

#include "geometry/errors.hpp"

#include <algorithm>
#include <cstdio>
#include <sstream>

namespace wd {

namespace {

std::string indexed(const char* figure, int sweep, int load)
{
    std::string name = std::string(figure) + "_" + std::to_string(sweep);
    if (load >= 0)
        name += "_" + std::to_string(load);
    return name;
}

std::string num(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}  // namespace

// The input stays high for `settle` after its ramp, ramps down, and the window ends
// `settle` after the second ramp.
RampTimes ramp_times(const Sweep& s, int instance)
{
    RampTimes t;
    t.start = 50e-12;
    t.ramp = s.slews.at(instance) / 0.6;
    t.second = t.start + t.ramp + s.settle;
    t.end = t.second + t.ramp + s.settle;
    return t;
}

std::string SweepNames::delay_rise(int s, int l) { return indexed("dr", s, l); }
std::string SweepNames::delay_fall(int s, int l) { return indexed("df", s, l); }
std::string SweepNames::transition_rise(int s, int l) { return indexed("tr", s, l); }
std::string SweepNames::transition_fall(int s, int l) { return indexed("tf", s, l); }
std::string SweepNames::charge_rise(int s, int l) { return indexed("er", s, l); }
std::string SweepNames::charge_fall(int s, int l) { return indexed("ef", s, l); }
std::string SweepNames::load_charge_rise(int s, int l) { return indexed("lr", s, l); }
std::string SweepNames::settled_rise(int s, int l) { return indexed("vr", s, l); }
std::string SweepNames::settled_fall(int s, int l) { return indexed("vf", s, l); }
std::string SweepNames::input_charge_rise(int s, int l) { return indexed("qr", s, l); }
std::string SweepNames::input_charge_fall(int s, int l) { return indexed("qf", s, l); }
std::string SweepNames::leakage(bool high) { return high ? "lk_1" : "lk_0"; }

CellPorts parse_cell_ports(const std::string& netlist, const std::string& source, const std::string& cell,
                           bool inverting)
{
    CellPorts ports;
    ports.cell = cell;
    ports.inverting = inverting;
    ports.input = "A";
    ports.output = inverting ? "Y" : "X";

    std::istringstream in(netlist);
    std::string line;
    long number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string card, name;
        words >> card >> name;
        if ((card != ".subckt" && card != ".SUBCKT") || name != cell)
            continue;
        for (std::string port; words >> port;)
            ports.ports.push_back(port);
        for (const char* wanted : {"A", "VGND", "VNB", "VPB", "VPWR"})
            if (std::find(ports.ports.begin(), ports.ports.end(), wanted) == ports.ports.end())
                throw InputError(source, number, cell + " has no port " + wanted);
        if (std::find(ports.ports.begin(), ports.ports.end(), ports.output) == ports.ports.end())
            throw InputError(source, number, cell + " has no output port " + ports.output);
        if (ports.ports.size() != 6)
            throw InputError(source, number, cell + " has " + std::to_string(ports.ports.size()) + " ports, not 6");
        return ports;
    }
    throw InputError(source, 0, "no .subckt " + cell);
}

CellPorts read_cell_ports(const std::string& netlist_path, const std::string& cell, bool inverting)
{
    return parse_cell_ports(read_input(netlist_path, "extracted netlist"), netlist_path, cell, inverting);
}

std::vector<std::string> measurement_names(const DeckPlan& plan)
{
    std::vector<std::string> names;
    if (plan.leakage) {
        names.push_back(SweepNames::leakage(false));
        names.push_back(SweepNames::leakage(true));
    }
    for (int s = 0; s < static_cast<int>(plan.sweeps.size()); ++s) {
        for (int l = 0; l < static_cast<int>(plan.sweeps[s].loads.size()); ++l)
            for (const auto& name :
                 {SweepNames::delay_rise(s, l), SweepNames::delay_fall(s, l), SweepNames::transition_rise(s, l),
                  SweepNames::transition_fall(s, l), SweepNames::charge_rise(s, l), SweepNames::charge_fall(s, l),
                  SweepNames::load_charge_rise(s, l), SweepNames::settled_rise(s, l), SweepNames::settled_fall(s, l),
                  SweepNames::input_charge_rise(s, l), SweepNames::input_charge_fall(s, l)})
                names.push_back(name);
    }
    return names;
}

NamedPoint point_of(const std::string& name)
{
    NamedPoint point;
    std::istringstream in(name);
    std::getline(in, point.figure, '_');
    std::string field;
    if (std::getline(in, field, '_') && point.figure != "lk")
        point.sweep = std::stoi(field);
    if (std::getline(in, field, '_'))
        point.load = std::stoi(field);
    return point;
}

std::string characterisation_deck(const DeckPlan& plan)
{
    if (plan.sweeps.empty())
        throw std::invalid_argument("a deck needs at least one sweep");
    const std::size_t count = plan.sweeps.front().loads.size();
    for (const auto& s : plan.sweeps) {
        if (s.loads.size() != count || s.slews.size() != count || s.points.size() != count)
            throw std::invalid_argument("every sweep needs a slew, a load and a point for each instance");
        if (s.settle <= 0 || s.step_max <= 0)
            throw std::invalid_argument("a sweep needs a positive settling time and time step");
        for (std::size_t k = 0; k < count; ++k)
            if (!(s.slews[k] > 0) || !(s.loads[k] > 0))
                throw std::invalid_argument("slews and loads must be positive");
    }

    const CellPorts& c = plan.cell;
    const double vdd = plan.vdd;
    std::ostringstream d;
    d << "* characterisation of " << c.cell << "\n"
      << plan.header
      << ".option num_threads=1 klu\n"
      << ".include " << plan.netlist << "\n\n";

    // instances: VPWR and VPB share a source of their own, so that its current is the cell's,
    // and the load's current passes a source of its own
    const Sweep& first = plan.sweeps.front();
    for (std::size_t k = 0; k < count; ++k) {
        const std::string n = std::to_string(k);
        d << "vp_" << n << " p_" << n << " 0 " << num(vdd) << "\n"
          << "vi_" << n << " a_" << n << " 0 pulse(0 " << num(vdd) << " 0 1e-12 1e-12 1e-9 1)\n"
          << "x_" << n;
        for (const auto& port : c.ports) {
            if (port == c.input)
                d << " a_" << n;
            else if (port == c.output)
                d << " y_" << n;
            else if (port == "VPWR" || port == "VPB")
                d << " p_" << n;
            else if (port == "VGND" || port == "VNB")
                d << " 0";
            else
                throw std::invalid_argument(c.cell + ": unknown port " + port);
        }
        d << " " << c.cell << "\n"
          << "vl_" << n << " y_" << n << " o_" << n << " 0\n"
          << "c_" << n << " o_" << n << " 0 " << num(first.loads[k]) << "\n";
    }

    d << "\n.control\n"
      << "set num_threads=1\n";

    // leakage from every source of instance 0, input low and then high
    if (plan.leakage) {
        d << "op\n"
          << "let m_lk_0 = -" << num(vdd) << "*vp_0#branch\n"
          << "echo \"" << SweepNames::leakage(false) << " = $&m_lk_0\"\n"
          << "alter @vi_0[pulse] = [ " << num(vdd) << " " << num(vdd) << " 0 1e-12 1e-12 1e-9 1 ]\n"
          << "op\n"
          << "let m_lk_1 = -" << num(vdd) << "*(vp_0#branch + vi_0#branch)\n"
          << "echo \"" << SweepNames::leakage(true) << " = $&m_lk_1\"\n";
    }

    const std::string half = num(vdd * 0.5), low = num(vdd * 0.2), high = num(vdd * 0.8);
    auto echo = [&](const std::string& name) { d << "echo \"" << name << " = $&m_" << name << "\"\n"; };

    for (int s = 0; s < static_cast<int>(plan.sweeps.size()); ++s) {
        const Sweep& sweep = plan.sweeps[s];
        double stop = 0;
        d << "\n* sweep " << s << "\n";
        for (std::size_t k = 0; k < count; ++k) {
            const RampTimes t = ramp_times(sweep, static_cast<int>(k));
            stop = std::max(stop, t.end);
            d << "alter c_" << k << " = " << num(sweep.loads[k]) << "\n"
              << "alter @vi_" << k << "[pulse] = [ 0 " << num(vdd) << " " << num(t.start) << " " << num(t.ramp) << " "
              << num(t.ramp) << " " << num(sweep.settle) << " 1 ]\n";
        }
        d << "tran " << num(sweep.step_max) << " " << num(stop) << " 0 " << num(sweep.step_max) << "\n";

        for (std::size_t k = 0; k < count; ++k) {
            const int l = static_cast<int>(k);
            const RampTimes t = ramp_times(sweep, l);
            // the output rises on the input's second edge in an inverter, on its first in a buffer
            const std::string rise_from = num(c.inverting ? t.second : t.start);
            const std::string rise_to = num(c.inverting ? t.end : t.second);
            const std::string fall_from = num(c.inverting ? t.start : t.second);
            const std::string fall_to = num(c.inverting ? t.second : t.end);
            // the output's level is read just inside each window, which ends at the run's last point
            const std::string rise_read = num((c.inverting ? t.end : t.second) - sweep.step_max);
            const std::string fall_read = num((c.inverting ? t.second : t.end) - sweep.step_max);
            const std::string a = "v(a_" + std::to_string(k) + ")", y = "v(y_" + std::to_string(k) + ")";
            const std::string supply = "i(vp_" + std::to_string(k) + ")", input = "i(vi_" + std::to_string(k) + ")";
            const std::string dr = SweepNames::delay_rise(s, l), df = SweepNames::delay_fall(s, l);
            const std::string tr = SweepNames::transition_rise(s, l), tf = SweepNames::transition_fall(s, l);
            const std::string er = SweepNames::charge_rise(s, l), ef = SweepNames::charge_fall(s, l);
            const std::string lr = SweepNames::load_charge_rise(s, l);
            const std::string vr = SweepNames::settled_rise(s, l), vf = SweepNames::settled_fall(s, l);
            const std::string qr = SweepNames::input_charge_rise(s, l), qf = SweepNames::input_charge_fall(s, l);
            const char* in_for_rise = c.inverting ? "fall" : "rise";
            const char* in_for_fall = c.inverting ? "rise" : "fall";
            d << "meas tran m_" << dr << " trig " << a << " val=" << half << " " << in_for_rise << "=1 targ " << y
              << " val=" << half << " rise=1\n"
              << "meas tran m_" << df << " trig " << a << " val=" << half << " " << in_for_fall << "=1 targ " << y
              << " val=" << half << " fall=1\n"
              << "meas tran m_" << tr << " trig " << y << " val=" << low << " rise=1 targ " << y << " val=" << high
              << " rise=1\n"
              << "meas tran m_" << tf << " trig " << y << " val=" << high << " fall=1 targ " << y << " val=" << low
              << " fall=1\n"
              << "meas tran m_" << er << " integ " << supply << " from=" << rise_from << " to=" << rise_to << "\n"
              << "meas tran m_" << ef << " integ " << supply << " from=" << fall_from << " to=" << fall_to << "\n"
              << "meas tran m_" << lr << " integ i(vl_" << k << ") from=" << rise_from << " to=" << rise_to << "\n"
              << "meas tran m_" << vr << " find " << y << " at=" << rise_read << "\n"
              << "meas tran m_" << vf << " find " << y << " at=" << fall_read << "\n"
              << "meas tran m_" << qr << " integ " << input << " from=" << num(t.start)
              << " to=" << num(t.start + t.ramp) << "\n"
              << "meas tran m_" << qf << " integ " << input << " from=" << num(t.second)
              << " to=" << num(t.second + t.ramp) << "\n";
            for (const auto& name : {dr, df, tr, tf, er, ef, lr, vr, vf, qr, qf})
                echo(name);
        }
        d << "destroy all\n";
    }
    d << "quit\n.endc\n.end\n";
    return d.str();
}

}  // namespace wd
