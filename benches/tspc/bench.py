#!/usr/bin/env python3
"""TSPC load bench: a clock buffer's extracted netlist on a register of TSPC flip-flops and a supply
with bond wires, run by signoff at each corner (doc/tspc_bench.md)."""

import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "drive"))

import decks  # noqa: E402
import estimate  # noqa: E402
import rules  # noqa: E402
import shift_register  # noqa: E402
from spice import BenchError, check_output, run_ngspice, spice_folder, subckt  # noqa: E402

PROGRAM = "benches/tspc/bench.py"
# Four flip-flops shifted 4% faster than the 32-bit register at every corner, eight exactly as fast
# (make tspc-fmax, reports/tspc.md).
SHORT_BITS = 8
TIMEOUT_S = 1800

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class Failed(Exception):
    """A rule of the bench is broken, after every figure was printed; figures holds them."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# ngspice output

def figures_of(text, names, where):
    """The named figures that a deck echoes, each exactly once and finite."""
    check_output(text, where)
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{where}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{where}: {name} = {value} is not a number")
        if number != number or number in (float("inf"), float("-inf")):
            raise BenchError(f"{where}: {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: ngspice gave no {', '.join(missing)}")
    return found


def read_waves(path, where):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{where}: cannot read {path} ({error})")
    if len(lines) < 3:
        raise BenchError(f"{where}: {path} holds no waves")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{where}: {path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{where}: {path} line {number} is not numbers")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{where}: {path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def value_at(times, values, when, where):
    if not times or when < times[0] or when > times[-1]:
        raise BenchError(f"{where}: no wave at {when * 1e9:.4f} ns")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def sampled_bits(columns, bits, times_s, where):
    """Each output at each time: 1 above the midpoint of the inner rails at that instant."""
    time_column = next(iter(columns))
    times = columns[time_column]
    samples = []
    for when in times_s:
        middle = (value_at(times, columns["v(vpwr)"], when, where) +
                  value_at(times, columns["v(vgnd)"], when, where)) / 2
        row = []
        for bit in range(1, bits + 1):
            name = f"v(xreg.{shift_register.output_node(bit)})"
            if name not in columns:
                raise BenchError(f"{where}: the waves hold no {name}")
            row.append(1 if value_at(times, columns[name], when, where) > middle else 0)
        samples.append(row)
    return samples


# runs

def simulate(folder, deck_text, names, where):
    folder = spice_folder(folder)
    (folder / "deck.sp").write_text(deck_text)
    text, cpu = run_ngspice(folder, "deck.sp", where, TIMEOUT_S)
    return figures_of(text, names, where), cpu


def write_register(folder, bits):
    path = Path(folder) / f"register_{bits}.sp"
    path.write_text(shift_register.netlist_text(bits))
    return path


def fmax_step(folder, header, register, bits, vdd, mhz, where):
    """Whether the register alone shifts every bit right at mhz."""
    folder = spice_folder(folder)
    (folder / "deck.sp").write_text(decks.fmax_deck(header, register, bits, vdd, mhz))
    text, cpu = run_ngspice(folder, "deck.sp", where, TIMEOUT_S)
    check_output(text, where)
    edges, period = decks.fmax_edges(mhz, bits)
    columns = read_waves(folder / "fmax.txt", where)
    samples = sampled_bits(columns, bits, decks.sample_times(edges, period, 0.0), where)
    expected = rules.expected_outputs(decks.quiet_state(bits), len(edges))
    wrong = rules.wrong_bits(samples, expected, checked_from=decks.flush_cycles(bits) + 1)
    return not wrong, cpu


def search(step, where):
    """fmax from step(mhz) -> (passed, cpu): the coarse list up to its first fail, then bisection
    between the highest pass and the lowest fail. Returns fmax, every step's result and the CPU."""
    results = {}
    cpu = 0.0
    for mhz in rules.COARSE_MHZ:
        results[mhz], spent = step(mhz)
        cpu += spent
        if not results[mhz]:
            break
    passed = rules.fmax_from(results, where)
    failed = min(frequency for frequency, ok in results.items() if not ok)
    for _ in range(rules.BISECTIONS):
        mhz = rules.bisection_mhz(passed, failed)
        ok, spent = step(mhz)
        cpu += spent
        results[mhz] = ok
        passed, failed = (mhz, failed) if ok else (passed, mhz)
    return rules.fmax_from(results, where), results, cpu


def fmax_search(folder, header, register, bits, vdd, where):
    """fmax of the register alone with an ideal clock and supply."""
    def step(mhz):
        return fmax_step(Path(folder) / f"{mhz:g}", header, register, bits, vdd, mhz, where)

    return search(step, where)


def fmax_ideal(header, bits, vdd, corner, where, cache):
    """The search once per corner and register length for all buffers of a signoff run: the first
    bench to ask runs it under a lock in the folder that the run's benches share, and the others
    read its result. The key holds every input of the decks."""
    cache.mkdir(parents=True, exist_ok=True)
    register = shift_register.netlist_text(bits)
    key = hashlib.sha256("\n".join([
        Path(header).read_text(), register, shift_register.FLIP_FLOP.read_text(),
        (HERE / "decks.py").read_text(), (HERE / "rules.py").read_text(), (HERE / "bench.py").read_text(),
        str(vdd)]).encode()).hexdigest()[:16]
    result = cache / f"{corner}-{bits}-{key}.json"
    with open(cache / f"{corner}-{bits}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            return json.loads(result.read_text())["fmax_mhz"], 0.0
        folder = cache / f"{corner}-{bits}-{key}"
        folder.mkdir(parents=True, exist_ok=True)
        register_path = folder / f"register_{bits}.sp"
        register_path.write_text(register)
        fmax, results, cpu = fmax_search(folder, header, register_path, bits, vdd, where)
        result.write_text(json.dumps({"fmax_mhz": fmax, "steps": {str(k): v for k, v in sorted(results.items())},
                                      "cpu_s": round(cpu, 1)}, indent=1) + "\n")
        return fmax, cpu


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bench(args, environment):
    corner = environment["SIGNOFF_CORNER"]
    where = f"{args.cell} at {corner}"
    header = Path(environment["SIGNOFF_HEADER"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    folder = Path(environment["SIGNOFF_DIR"])
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"{where}: SIGNOFF_VDD={environment['SIGNOFF_VDD']} is not a number")

    ports, cell_text = subckt(netlist, args.cell)
    buffer = decks.Buffer(args.cell, tuple(ports), args.input, args.output, args.inverting)
    register = write_register(folder, args.bits)
    started = time.process_time()
    cpu = 0.0
    printed = {}

    def report(name, value):
        printed[name] = value
        print_figure(name, value)

    # fmax of the register alone, shared by all buffers at this corner
    shared = folder.parents[1] / "tspc_fmax_ideal"
    fmax, spent = fmax_ideal(header, SHORT_BITS if args.bits <= 32 else args.bits, vdd, corner, where, shared)
    cpu += spent
    report("fmax_ideal_mhz", fmax)

    # Cs on an ideal supply, and its estimate from node capacitances
    least = rules.SERIES_OHM[0]
    cs_figures, spent = simulate(folder / "cs", decks.cs_deck(buffer, header, netlist, register, args.bits, vdd, least),
                                 ["cs_ff", "rise_ps"], f"{where}, Cs")
    cpu += spent
    cs = cs_figures["cs_ff"]
    report("cs_ff", cs)
    report("rise_ideal_ps", cs_figures["rise_ps"])
    try:
        cs_nodes = estimate.cs_nodes_ff(cell_text, str(netlist), args.output,
                                        shift_register.FLIP_FLOP.read_text(), args.bits,
                                        shift_register.PITCH_UM * shift_register.WIRE_FF_PER_UM)
        rail = estimate.rail_ff(cell_text, str(netlist))
    except ValueError as error:
        raise BenchError(f"{where}: {error}")
    report("cs_nodes_ff", cs_nodes)

    # Cd: 2.25 pF between the inner rails, the cell's own rail capacitance included
    cd = rules.CD_TOTAL_F * 1e15 if not args.cd_per_cs else args.cd_per_cs * cs
    added = cd - rail
    if added <= 0:
        raise BenchError(f"{where}: the cell's rail capacitance {rail:.1f} fF exceeds Cd {cd:.1f} fF")
    report("cd_ff", cd)
    report("cd_rail_ff", rail)
    ring, spent = simulate(folder / "ring", decks.ring_deck(buffer, header, netlist, register, args.bits, added * 1e-15),
                           ["f0_mhz", "q"], f"{where}, supply ring")
    cpu += spent
    report("f0_mhz", ring["f0_mhz"])
    report("q", ring["q"])
    bound = rules.bound_mv(vdd, cs, cd)
    report("bound_mv", bound)

    # one settled edge at each series resistance
    rises, glitches = [], []
    for index, ohm in enumerate(rules.SERIES_OHM, start=1):
        edge, spent = simulate(
            folder / f"edge_{index}",
            decks.edge_deck(buffer, header, netlist, register, args.bits, vdd, added * 1e-15, ohm),
            ["rise_ps", "glitch_mv"], f"{where}, edge at {ohm:g} ohm")
        cpu += spent
        rises.append(edge["rise_ps"])
        glitches.append(edge["glitch_mv"])
        report(f"rseries_ohm_{index}", ohm)
        report(f"rise_ps_{index}", edge["rise_ps"])
        report(f"glitch_edge_mv_{index}", edge["glitch_mv"])
    report("glitch_edge_mv", max(glitches))

    # shifting at 500 MHz, every flip-flop checked on every cycle
    run_where = f"{where}, {decks.RUN_MHZ:g} MHz run"
    run, spent = simulate(folder / "run", decks.run_deck(buffer, header, netlist, register, args.bits,
                                                         added * 1e-15, least),
                          ["glitch_run_mv", "glitch_run_late_mv"], run_where)
    cpu += spent
    report("glitch_run_mv", run["glitch_run_mv"])
    report("glitch_run_late_mv", run["glitch_run_late_mv"])
    edges, period = decks.run_edges()
    columns = read_waves(folder / "run" / "run.txt", run_where)
    samples = sampled_bits(columns, args.bits, decks.sample_times(edges, period, decks.SAMPLE_BEFORE_PS * 1e-12),
                           run_where)
    wrong = rules.wrong_bits(samples, rules.expected_outputs(decks.quiet_state(args.bits), len(edges)))
    report("run_wrong_bits", len(wrong))

    report("glitch_edge_margin_mv", bound - max(glitches))
    report("glitch_run_margin_mv", bound - run["glitch_run_mv"])
    report("slope_ratio", rules.slope_ratio(rises[0], fmax))
    report("trend_ok", rules.trend_ok(rises, glitches))
    report("bench_cpu_s", cpu + time.process_time() - started)

    # the bench's rules, after every figure is out
    broken = []
    if wrong:
        cycle, bit = wrong[0]
        broken.append(f"{run_where}: {len(wrong)} wrong bits, the first at cycle {cycle}, flip-flop {bit}")
    try:
        rules.check_cs_estimate(where, cs, cs_nodes)
    except rules.RuleBroken as error:
        broken.append(str(error))
    if not args.free_supply:
        try:
            rules.check_supply(where, cs, cd, ring["f0_mhz"])
        except rules.RuleBroken as error:
            broken.append(str(error))
    if broken:
        raise Failed("; ".join(broken), printed)
    return printed


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--input", default="A")
    parser.add_argument("--output", required=True)
    parser.add_argument("--inverting", action="store_true")
    parser.add_argument("--bits", type=int, default=32)
    parser.add_argument("--cd-per-cs", type=float, default=0.0,
                        help="Cd as a multiple of Cs in place of 2.25 pF (the 96-bit run takes 4)")
    parser.add_argument("--free-supply", action="store_true",
                        help="report f0 and q without holding them to the window (the 96-bit run)")
    return parser.parse_args(argv)


def missing_variables(environment):
    """The variables that signoff sets for a command bench and that are not set here."""
    return [name for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
            if not environment.get(name)]


def main(argv=None):
    args = arguments(argv)
    missing = missing_variables(os.environ)
    if missing:
        print(f"{PROGRAM}: {', '.join(missing)} not set; the bench runs under signoff", file=sys.stderr)
        return 2
    try:
        bench(args, os.environ)
    except (BenchError, rules.RuleBroken, Failed) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
