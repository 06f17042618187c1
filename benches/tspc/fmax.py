#!/usr/bin/env python3
"""fmax searches of the TSPC bench outside CI (`make tspc-fmax`), run by signoff at each corner."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "drive"))

import bench  # noqa: E402
import decks  # noqa: E402
import estimate  # noqa: E402
import rules  # noqa: E402
from spice import BenchError, run_ngspice, spice_folder, subckt  # noqa: E402

PROGRAM = "benches/tspc/fmax.py"
BITS = 32

# run_deck writes the stop time to 7 digits, so the waves can end a few fs before the sample
# a period after the last edge; that sample is then taken at the end of the waves.
STOP_DIGITS = 1e-6


def search(step, where):
    """bench.search, with the width of its last bracket."""
    fmax, results, cpu = bench.search(step, where)
    return fmax, last_bracket(results, fmax), results, cpu


def last_bracket(results, fmax):
    """The gap between fmax and the least failing frequency above it."""
    above = [frequency for frequency, ok in results.items() if not ok and frequency > fmax]
    if not above:
        raise BenchError(f"the search that found {fmax:g} MHz has no fail above it")
    return min(above) - fmax


def sample_times(edges, period, last_time):
    times = decks.sample_times(edges, period, 0.0)
    if times[-1] * (1 - STOP_DIGITS) <= last_time < times[-1]:
        times[-1] = last_time
    return times


def buffered_step(folder, buffer, header, netlist, register, vdd, cd_added_f, mhz, where):
    """Whether the register shifts every bit right at mhz, clocked through the buffer on the supply
    model at the least series resistance, each output sampled where its input edge starts."""
    folder = spice_folder(folder)
    cycles = decks.flush_cycles(BITS) + decks.FMAX_CYCLES
    (folder / "deck.sp").write_text(decks.run_deck(
        buffer, header, netlist, register, BITS, cd_added_f, rules.SERIES_OHM[0], mhz=mhz, cycles=cycles))
    text, cpu = run_ngspice(folder, "deck.sp", where, bench.TIMEOUT_S)
    bench.figures_of(text, ["glitch_run_mv"], where)

    edges, period = decks.run_edges(cycles, mhz)
    columns = bench.read_waves(folder / "run.txt", where)
    last_time = columns[next(iter(columns))][-1]
    samples = bench.sampled_bits(columns, BITS, sample_times(edges, period, last_time), where)
    expected = rules.expected_outputs(decks.quiet_state(BITS), len(edges))
    wrong = rules.wrong_bits(samples, expected, checked_from=decks.flush_cycles(BITS) + 1)
    return not wrong, cpu


def write_steps(path, results, cpu):
    Path(path).write_text(json.dumps({"steps": {f"{mhz:g}": ok for mhz, ok in sorted(results.items())},
                                      "cpu_s": round(cpu, 1)}, indent=1) + "\n")


def buffered(args, where, folder, header, netlist, vdd):
    ports, cell_text = subckt(netlist, args.cell)
    buffer = decks.Buffer(args.cell, tuple(ports), args.input, args.output, args.inverting)
    register = bench.write_register(folder, BITS)
    try:
        rail = estimate.rail_ff(cell_text, str(netlist))
    except ValueError as error:
        raise BenchError(f"{where}: {error}")
    added = rules.CD_TOTAL_F * 1e15 - rail
    if added <= 0:
        raise BenchError(f"{where}: the cell's rail capacitance {rail:.1f} fF exceeds Cd")

    def step(mhz):
        return buffered_step(folder / f"{mhz:g}", buffer, header, netlist, register, vdd, added * 1e-15, mhz,
                             f"{where}, {mhz:g} MHz through the buffer")

    fmax, bracket, results, cpu = search(step, f"{where}, fmax through the buffer")
    write_steps(folder / "steps.json", results, cpu)
    bench.print_figure("fmax_mhz", fmax)
    bench.print_figure("fmax_bracket_mhz", bracket)
    return cpu


def ideal(args, where, folder, header, netlist, vdd):
    # signoff holds every bench to its netlist; the register alone does not depend on the cell,
    # so the netlist is only read for the cell's presence
    subckt(netlist, args.cell)
    cpu = 0.0
    for bits in (bench.SHORT_BITS, BITS):
        search_folder = folder / f"ideal_{bits}"
        search_folder.mkdir(parents=True, exist_ok=True)
        register = bench.write_register(search_folder, bits)
        fmax, results, spent = bench.fmax_search(search_folder, header, register, bits, vdd,
                                                 f"{where}, {bits}-bit register alone")
        cpu += spent
        write_steps(search_folder / "steps.json", results, spent)
        bench.print_figure(f"fmax_ideal_mhz_{bits}", fmax)
        bench.print_figure(f"fmax_ideal_bracket_mhz_{bits}", last_bracket(results, fmax))
    return cpu


def arguments(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("search", choices=["buffered", "ideal"])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--input", default="A")
    parser.add_argument("--output", default="X")
    parser.add_argument("--inverting", action="store_true")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    missing = bench.missing_variables(os.environ)
    if missing:
        print(f"{PROGRAM}: {', '.join(missing)} not set; the search runs under signoff", file=sys.stderr)
        return 2
    environment = os.environ
    where = f"{args.cell} at {environment['SIGNOFF_CORNER']}"
    started = time.process_time()
    try:
        try:
            vdd = float(environment["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"{where}: SIGNOFF_VDD={environment['SIGNOFF_VDD']} is not a number")
        run = buffered if args.search == "buffered" else ideal
        cpu = run(args, where, Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                  Path(environment["SIGNOFF_NETLIST"]), vdd)
    except (BenchError, rules.RuleBroken) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    bench.print_figure("bench_cpu_s", cpu + time.process_time() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
