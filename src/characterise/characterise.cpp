#include "characterise.hpp"

#include "cells/sizing.hpp"
#include "characterise/config.hpp"
#include "characterise/deck.hpp"
#include "characterise/kit.hpp"
#include "characterise/liberty_writer.hpp"
#include "characterise/maxcap.hpp"
#include "characterise/measure.hpp"
#include "characterise/runner.hpp"
#include "geometry/errors.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

namespace wd {

namespace fs = std::filesystem;

namespace {

constexpr double ns = 1e-9;
constexpr double pf = 1e-12;
constexpr int max_rounds = 4;
// trial loads around the first guess of max_capacitance, from the kit cell's tables,
// 15.7% apart and spanning a factor of six up and down from it
const std::vector<double> first_factors{0.6,  0.694, 0.803, 0.929, 1.075, 1.244, 1.44,
                                        1.666, 1.928, 2.23,  2.58,  2.986, 3.455, 4.0};
const std::vector<double> later_factors{0.94, 0.96, 0.98, 1.0, 1.02, 1.04, 1.06};
constexpr double bracket_ratio = 1.16;

std::string fmt(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

double cell_area(const std::string& lef_path)
{
    std::istringstream in(read_input(lef_path, "LEF view"));
    std::string word;
    while (in >> word)
        if (word == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            if (in >> width >> by >> height && by == "BY" && width > 0 && height > 0)
                return width * height;
            break;
        }
    throw InputError(lef_path, 0, "no SIZE w BY h");
}

}  // namespace

// Points of like speed share a transient, so that the fastest of them sets a time step
// that the others do not waste. A transient costs its longest window over its smallest
// step, and sorting by window times step keeps both close within one.
std::vector<Sweep> grid_sweeps(const KitTables& kit, double finer)
{
    struct Timing {
        GridPoint point;
        double settle, window, step;
    };
    const auto& grid = kit.cell_rise;
    std::vector<Timing> timings;
    for (int i = 0; i < static_cast<int>(grid.index_1.size()); ++i)
        for (int j = 0; j < static_cast<int>(grid.index_2.size()); ++j) {
            const double rise = std::max(0.0, kit.cell_rise.values[i][j]) + 2.5 * kit.rise_transition.values[i][j];
            const double fall = std::max(0.0, kit.cell_fall.values[i][j]) + 2.5 * kit.fall_transition.values[i][j];
            const double ramp = grid.index_1[i] / 0.6;
            const double fastest = std::min(kit.rise_transition.values[i][j], kit.fall_transition.values[i][j]);
            const double settle = 1.1 * std::max(rise, fall) + 0.05;
            timings.push_back({{i, j}, settle, ramp + settle, fastest / 10});
        }
    std::stable_sort(timings.begin(), timings.end(),
                     [](const Timing& a, const Timing& b) { return a.window * a.step < b.window * b.step; });

    std::vector<Sweep> sweeps;
    const std::size_t size = grid.index_2.size();
    for (std::size_t first = 0; first < timings.size(); first += size) {
        Sweep s;
        s.settle = 0;
        s.step_max = 1e9;
        for (std::size_t k = first; k < std::min(first + size, timings.size()); ++k) {
            const Timing& t = timings[k];
            s.slews.push_back(grid.index_1[t.point.row] * ns);
            s.loads.push_back(grid.index_2[t.point.column] * pf);
            s.points.push_back(t.point);
            s.settle = std::max(s.settle, t.settle * ns);
            s.step_max = std::min(s.step_max, t.step * ns / finer);
        }
        sweeps.push_back(std::move(s));
    }
    return sweeps;
}

double first_max_capacitance(const KitTables& kit)
{
    return table_crossing(kit.rise_transition, kit.fall_transition, max_capacitance_row, max_transition_ns);
}

namespace {

// Trial loads at one input transition. Their transitions are taken to scale with the
// load from max_transition at `guess`, which sets the window and the time step.
Sweep trial_sweep(double slew_ns, const std::vector<double>& loads_pf, double guess, double finer)
{
    Sweep s;
    for (double load : loads_pf) {
        s.slews.push_back(slew_ns * ns);
        s.loads.push_back(load * pf);
        s.points.push_back(GridPoint{});
    }
    const double heaviest = *std::max_element(loads_pf.begin(), loads_pf.end()) / guess;
    const double lightest = *std::min_element(loads_pf.begin(), loads_pf.end()) / guess;
    s.settle = 5 * max_transition_ns * heaviest * ns;
    s.step_max = max_transition_ns * lightest / 20 * ns / finer;
    return s;
}

std::vector<Sweep> trial_sweeps(double slew_ns, const std::vector<double>& loads_pf, double guess, std::size_t size,
                                double finer)
{
    std::vector<Sweep> sweeps;
    for (std::size_t first = 0; first < loads_pf.size(); first += size) {
        const std::vector<double> part(loads_pf.begin() + first,
                                       loads_pf.begin() + std::min(first + size, loads_pf.size()));
        sweeps.push_back(trial_sweep(slew_ns, part, guess, finer));
    }
    return sweeps;
}

struct Job {
    std::size_t cell = 0, corner = 0;
    CellPorts ports;
    const KitTables* kit = nullptr;
    fs::path folder;
    int round = 0;
    DeckPlan plan;
    CellTiming timing;
    std::vector<LoadPoint> points;  // slower transition (ns) against load (pF) at the sharpest input transition
    double cpu = 0, wall = 0;
};

class RunError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

std::string describe(const Job& job, const std::string& name)
{
    const NamedPoint p = point_of(name);
    if (p.figure == "lk")
        return std::string("leakage with A ") + (name == SweepNames::leakage(true) ? "high" : "low");
    if (p.sweep < 0 || p.sweep >= static_cast<int>(job.plan.sweeps.size()))
        return "measurement " + name;
    const Sweep& s = job.plan.sweeps[p.sweep];
    if (p.load < 0 || p.load >= static_cast<int>(s.loads.size()))
        return "sweep " + std::to_string(p.sweep);
    return std::string(s.points[p.load].row < 0 ? "max_capacitance trial at " : "") + "input transition " +
           fmt(s.slews[p.load] / ns) + " ns and load " + fmt(s.loads[p.load] / pf) + " pF";
}

[[noreturn]] void fail(const Job& job, const std::string& cell, const std::string& corner, const std::string& where,
                       const std::string& message)
{
    throw RunError(cell + " at " + corner + ", " + where + ": " + message + " (" + (job.folder / "ngspice.log").string() +
                   ")");
}

void start_round(Job& job, const std::vector<std::string>& names_of_cells, const std::vector<Corner>& corners,
                 ProcessPool& pool, const CharacteriseOptions& options, std::map<int, Job*>& running)
{
    fs::create_directories(job.folder);
    const fs::path deck = job.folder / "deck.sp";
    {
        std::ofstream out(deck);
        out << characterisation_deck(job.plan);
        if (!out)
            throw std::runtime_error("cannot write " + deck.string());
    }
    ProcessSpec spec;
    spec.argv = {options.ngspice, "-b", fs::absolute(deck).string()};
    spec.folder = fs::absolute(job.folder).string();
    spec.log = fs::absolute(job.folder / "ngspice.log").string();
    running[pool.start(spec)] = &job;
    std::cout << "characterise: " << names_of_cells[job.cell] << " at " << corners[job.corner].name << ", round "
              << job.round << std::endl;
}

// Reads one finished round into the job's tables; returns true when max_capacitance is known
bool take_round(Job& job, const std::string& cell, const Corner& corner, const ProcessResult& result)
{
    const fs::path log = job.folder / "ngspice.log";
    std::ifstream in(log);
    std::stringstream text;
    text << in.rdbuf();
    const std::string output = text.str();

    // ngspice exits 0 after a failed measurement, so a non-zero exit is a crash and is named
    // as one before its missing measurements are
    if (result.exit_code != 0)
        fail(job, cell, corner.name, "the run", "ngspice exited with " + std::to_string(result.exit_code));
    std::map<std::string, double> m;
    try {
        m = parse_measurements(output, measurement_names(job.plan));
    } catch (const MeasureError& e) {
        fail(job, cell, corner.name, describe(job, e.name()), e.name() + ": " + e.reason());
    }
    if (const std::string error = first_error_line(output); !error.empty())
        fail(job, cell, corner.name, "the run", "ngspice reported '" + error + "'");

    const double vdd = corner.vdd;
    const auto& grid = job.kit->cell_rise;
    CellTiming& t = job.timing;

    double leak = 0;
    if (job.plan.leakage) {
        const double leak_low = m.at(SweepNames::leakage(false)), leak_high = m.at(SweepNames::leakage(true));
        t.leakage_low = leak_low / 1e-9;
        t.leakage_high = leak_high / 1e-9;
        leak = (leak_low + leak_high) / 2;
    }
    if (job.round == 0)
        for (auto* table : {&t.cell_rise, &t.cell_fall, &t.rise_transition, &t.fall_transition, &t.rise_power,
                            &t.fall_power}) {
            table->index_1 = grid.index_1;
            table->index_2 = grid.index_2;
            table->values.assign(grid.index_1.size(), std::vector<double>(grid.index_2.size(), 0));
        }

    const int last = static_cast<int>(grid.index_1.size()) - 1;
    const int middle = last / 2;
    for (int s = 0; s < static_cast<int>(job.plan.sweeps.size()); ++s) {
        const Sweep& sweep = job.plan.sweeps[s];
        for (int l = 0; l < static_cast<int>(sweep.loads.size()); ++l) {
            const double high = m.at(SweepNames::settled_rise(s, l)), low = m.at(SweepNames::settled_fall(s, l));
            if (high < 0.99 * vdd || low > 0.01 * vdd)
                fail(job, cell, corner.name, describe(job, SweepNames::settled_rise(s, l)),
                     "the output ends its windows at " + fmt(high) + " V and " + fmt(low) +
                         " V, not within 1% of the rails; the window is too short");
            const double rise_transition = m.at(SweepNames::transition_rise(s, l)) / ns;
            const double fall_transition = m.at(SweepNames::transition_fall(s, l)) / ns;
            if (!(rise_transition > 0) || !(fall_transition > 0))
                fail(job, cell, corner.name, describe(job, SweepNames::transition_rise(s, l)),
                     "an output transition is not positive");

            const GridPoint p = sweep.points[l];
            if (p.row < 0) {
                job.points.push_back({sweep.loads[l] / pf, std::max(rise_transition, fall_transition)});
                continue;
            }
            const int i = p.row, j = p.column;
            const double window = sweep.slews[l] / 0.6 + sweep.settle;
            t.cell_rise.values[i][j] = m.at(SweepNames::delay_rise(s, l)) / ns;
            t.cell_fall.values[i][j] = m.at(SweepNames::delay_fall(s, l)) / ns;
            t.rise_transition.values[i][j] = rise_transition;
            t.fall_transition.values[i][j] = fall_transition;
            // energy drawn from VPWR less that of the charge which the load took on the rising
            // edge, both integrated over the same time points, so that the error of a heavy
            // load's large charge cancels
            const double rise = -vdd * m.at(SweepNames::charge_rise(s, l));
            const double fall = -vdd * m.at(SweepNames::charge_fall(s, l));
            const double load = vdd * m.at(SweepNames::load_charge_rise(s, l));
            t.rise_power.values[i][j] = (rise - load - leak * window) / pf;
            t.fall_power.values[i][j] = (fall - leak * window) / pf;
            if (i == static_cast<int>(max_capacitance_row))
                job.points.push_back({grid.index_2[j], std::max(rise_transition, fall_transition)});

            // input capacitance at the middle input transition and the lightest load
            if (i == middle && j == 0) {
                t.rise_capacitance = -m.at(SweepNames::input_charge_rise(s, l)) / vdd / pf;
                t.fall_capacitance = m.at(SweepNames::input_charge_fall(s, l)) / vdd / pf;
                if (!(t.rise_capacitance > 0) || !(t.fall_capacitance > 0))
                    fail(job, cell, corner.name, describe(job, SweepNames::input_charge_rise(s, l)),
                         "the input charge is not positive");
            }
        }
    }

    if (auto load = bracketed_crossing(job.points, max_transition_ns, bracket_ratio)) {
        t.max_capacitance = *load;
        return true;
    }
    if (job.round + 1 >= max_rounds)
        fail(job, cell, corner.name, "max_capacitance",
             "no two loads " + fmt(bracket_ratio) + " apart bracket the transition of " + fmt(max_transition_ns) +
                 " ns after " + std::to_string(max_rounds) + " rounds");
    return false;
}

}  // namespace

std::vector<std::string> characterise(const CharacteriseOptions& options)
{
    if (options.pdk_root.empty())
        throw std::runtime_error("PDK_ROOT is not set");
    const SignoffLibrary library = read_signoff_library(options.config);

    for (const auto& name : library.cells)
        if (!find_library_cell(name))
            throw InputError(options.config, 0, "unknown cell " + name);

    // each cell's grid from the kit, one Liberty file per corner
    std::vector<std::map<std::string, KitTables>> kit;
    for (const auto& corner : library.corners)
        kit.push_back(read_reference_tables(kit_liberty_path(options.pdk_root, corner.name), library.cells));

    std::vector<Job> jobs;
    for (std::size_t k = 0; k < library.corners.size(); ++k) {
        const Corner& corner = library.corners[k];
        for (std::size_t c = 0; c < library.cells.size(); ++c) {
            const std::string& name = library.cells[c];
            const LibraryCell* known = find_library_cell(name);
            Job job;
            job.cell = c;
            job.corner = k;
            job.kit = &kit[k].at(name);
            const fs::path netlist = fs::absolute(fs::path(options.netlists) / (name + ".spice"));
            job.ports = read_cell_ports(netlist.string(), name, known->function == Function::inverter);
            job.folder = fs::path(options.work) / name / corner.name;
            job.timing.cell = name;
            job.timing.inverting = job.ports.inverting;
            job.timing.area = cell_area((fs::path(options.lef) / (name + ".lef")).string());

            job.plan.cell = job.ports;
            job.plan.netlist = netlist.string();
            job.plan.header = model_header(corner, options.pdk_root);
            job.plan.vdd = corner.vdd;
            const auto& grid = job.kit->cell_rise;
            job.plan.sweeps = grid_sweeps(*job.kit, options.finer);

            const double guess = first_max_capacitance(*job.kit);
            for (auto& sweep : trial_sweeps(grid.index_1[max_capacitance_row], trial_loads(guess, first_factors), guess,
                                            grid.index_2.size(), options.finer))
                job.plan.sweeps.push_back(std::move(sweep));
            jobs.push_back(std::move(job));
        }
    }

    // every round of every job, as many at once as the pool allows
    ProcessPool pool(options.jobs);
    std::map<int, Job*> running;
    std::vector<Job*> queue;
    for (auto& job : jobs)
        queue.push_back(&job);
    std::size_t next = 0;
    try {
        while (next < queue.size() || !pool.idle()) {
            while (next < queue.size() && !pool.full())
                start_round(*queue[next++], library.cells, library.corners, pool, options, running);
            ProcessResult result;
            const int tag = pool.wait(result);
            Job& job = *running.at(tag);
            running.erase(tag);
            job.cpu += result.cpu_seconds;
            job.wall += result.wall_seconds;
            const Corner& corner = library.corners[job.corner];
            const std::string& cell = library.cells[job.cell];
            if (take_round(job, cell, corner, result)) {
                std::cout << "characterise: " << cell << " at " << corner.name << ": max_capacitance "
                          << fmt(job.timing.max_capacitance) << " pF, " << fmt(job.cpu) << " s CPU" << std::endl;
                continue;
            }
            // another sweep of loads around the best guess so far
            const double guess = estimate_crossing(job.points, max_transition_ns);
            const auto& grid = job.kit->cell_rise;
            job.plan.leakage = false;
            job.plan.sweeps = trial_sweeps(grid.index_1[max_capacitance_row], trial_loads(guess, later_factors), guess,
                                           grid.index_2.size(), options.finer);
            ++job.round;
            queue.push_back(&job);
        }
    } catch (...) {
        pool.stop_all();
        throw;
    }

    // run times, then the Liberty files, only once every run has passed
    fs::create_directories(options.work);
    {
        std::ofstream times(fs::path(options.work) / "times.tsv");
        for (const auto& job : jobs)
            times << library.cells[job.cell] << "\t" << library.corners[job.corner].name << "\t" << fmt(job.cpu)
                  << "\t" << fmt(job.wall) << "\n";
    }
    std::vector<std::string> written;
    const std::string line = "Written by widedrive characterise from " + options.config + " and the netlists in " +
                             options.netlists + "; do not edit.";
    for (std::size_t k = 0; k < library.corners.size(); ++k) {
        const Corner& corner = library.corners[k];
        std::vector<CellTiming> cells;
        for (const auto& job : jobs)
            if (job.corner == k)
                cells.push_back(job.timing);
        fs::path path = options.out.empty() ? fs::path(corner.lib)
                                            : fs::path(options.out) / fs::path(corner.lib).filename();
        fs::create_directories(path.parent_path());
        const fs::path temporary = path.string() + ".part";
        {
            std::ofstream out(temporary);
            out << liberty_text(corner, cells, line);
            if (!out)
                throw std::runtime_error("cannot write " + temporary.string());
        }
        fs::rename(temporary, path);
        written.push_back(path.string());
    }
    return written;
}

}  // namespace wd
