#!/usr/bin/env python3
"""Cross-check of the TSPC bench's figures at one point, against hand figures and second simulations."""

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches" / "drive"))

import bench  # noqa: E402
import configs  # noqa: E402
import decks  # noqa: E402
import estimate  # noqa: E402
import rules  # noqa: E402
import shift_register  # noqa: E402
from spice import BenchError, run_commit, subckt  # noqa: E402

PROGRAM = "benches/tspc/crosscheck.py"
CORNER = "tt_025C_1v80"
BITS = 32
CONFIG = ROOT / "build" / "tspc_crosscheck" / "tspc_crosscheck.toml"
REPORT = ROOT / "reports" / "tspc_crosscheck.md"
RESULTS = "crosscheck.json"

# the full cross-check on the buffer, and the sense of the far clock alone on the inverter
CHECKED = configs.OUR_CELLS[0]
INVERTED = configs.OUR_CELLS[1]
BENCH_NAME = "tspc_crosscheck"
SENSE_NAME = "tspc_crosscheck_inv"

# tolerances
EDGE_LIMIT = 0.01
F0_LIMIT = 0.10
BOUND_LIMIT = 0.001
STEP_LIMIT = 0.01
CS_FACTOR = 1.5

# hand figures: the bond wire of each rail, and the slope levels of the bench's rise_ps
INDUCTANCE_H = 10e-9
SLOPE_LOW, SLOPE_HIGH = 0.2, 0.8
ROUNDING_S = 1e-15
FINE_STEP_PS = 2.0

# comparisons using more of their tolerance than this are named under the report's table
CLOSE = 0.9
UNITS = {"ps": "ps", "mv": "mV", "mhz": "MHz"}

NEEDED = ("cs_ff", "cs_nodes_ff", "cd_ff", "cd_rail_ff", "f0_mhz", "bound_mv", "rise_ps_1", "glitch_edge_mv_1",
          "glitch_run_mv", "run_wrong_bits", "bench_cpu_s")


@dataclass
class Comparison:
    key: str
    figure: str
    bench: str
    second: str
    tolerance: str
    difference: str
    ok: bool
    printed: list
    used: float


@dataclass(frozen=True)
class Edge:
    rise_ps: float
    glitch_mv: float
    clock_before_v: float
    clock_after_v: float


def finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def shown(value, unit=""):
    return f"{value:.6g} {unit}".strip()


# comparisons

def relative(key, figure, unit, bench_value, second_value, limit, second_name):
    """bench_value against second_value, within limit of the second."""
    if not finite(bench_value) or not finite(second_value) or second_value == 0:
        raise BenchError(f"{figure}: {bench_value!r} against {second_value!r} cannot be compared")
    share = (bench_value - second_value) / abs(second_value)
    ok = abs(share) <= limit
    printed = [(f"{key}_bench_{unit}", bench_value), (f"{key}_{second_name}_{unit}", second_value),
               (f"{key}_difference_pct", 100 * share), (f"{key}_ok", int(ok))]
    return Comparison(key, figure, shown(bench_value, UNITS[unit]), shown(second_value, UNITS[unit]),
                      f"within {100 * limit:g}%", f"{100 * share:+.5f}%", ok, printed, abs(share) / limit)


def rise_comparison(bench_ps, waves_ps, cell=CHECKED.cell):
    return relative("rise", f"rise_ps at {rules.SERIES_OHM[0]:g} ohm, {cell}", "ps", bench_ps, waves_ps,
                    EDGE_LIMIT, "waves")


def glitch_comparison(bench_mv, waves_mv, cell=CHECKED.cell):
    return relative("glitch_edge", f"glitch_edge_mv at {rules.SERIES_OHM[0]:g} ohm, {cell}", "mv", bench_mv,
                    waves_mv, EDGE_LIMIT, "waves")


def f0_hand_mhz(cd_ff):
    return 1e-6 / (2 * math.pi * math.sqrt(2 * INDUCTANCE_H * cd_ff * 1e-15))


def f0_comparison(f0_mhz, cd_ff):
    if not finite(cd_ff) or cd_ff <= 0:
        raise BenchError(f"f0: Cd {cd_ff!r} fF is not a capacitance")
    comparison = relative("f0", "f0_mhz against 1/(2 pi sqrt(2 L Cd))", "mhz", f0_mhz, f0_hand_mhz(cd_ff),
                          F0_LIMIT, "hand")
    ratio = f0_mhz / f0_hand_mhz(cd_ff)
    more_ff = cd_ff * (1 / ratio ** 2 - 1)
    comparison.printed += [("f0_ratio", ratio), ("f0_more_cd_ff", more_ff)]
    comparison.difference = f"ratio {ratio:.4f}, as if Cd were {more_ff:+.0f} fF larger"
    return comparison


def bound_hand_mv(vdd, cs_ff, cd_ff):
    return 1e3 * vdd * cs_ff / (2 * (cd_ff + cs_ff))


def bound_comparison(bound_mv, vdd, cs_ff, cd_ff):
    if not all(finite(value) and value > 0 for value in (vdd, cs_ff, cd_ff)):
        raise BenchError(f"bound: Vdd {vdd!r}, Cs {cs_ff!r} and Cd {cd_ff!r} must be positive")
    return relative("bound", "bound_mv against Vdd Cs / (2 (Cd + Cs))", "mv", bound_mv,
                    bound_hand_mv(vdd, cs_ff, cd_ff), BOUND_LIMIT, "hand")


def cs_comparison(cs_ff, cs_nodes_ff, clock_ff):
    """Cs against its node estimate within the factor, both ways; clock_ff is the clock net's part."""
    if not all(finite(value) and value > 0 for value in (cs_ff, cs_nodes_ff, clock_ff)) or clock_ff > cs_nodes_ff:
        raise BenchError(f"Cs: {cs_ff!r} fF, its estimate {cs_nodes_ff!r} fF and the clock net's "
                         f"{clock_ff!r} fF do not fit together")
    ratio = cs_ff / cs_nodes_ff
    ok = 1 / CS_FACTOR <= ratio <= CS_FACTOR
    used = abs(math.log(ratio)) / math.log(CS_FACTOR)
    share = clock_ff / cs_nodes_ff
    printed = [("cs_bench_ff", cs_ff), ("cs_nodes_bench_ff", cs_nodes_ff), ("cs_ratio", ratio),
               ("cs_clock_net_ff", clock_ff), ("cs_clock_share", share), ("cs_ok", int(ok))]
    return Comparison("cs", "cs_ff against cs_nodes_ff", shown(cs_ff, "fF"), shown(cs_nodes_ff, "fF"),
                      f"factor {CS_FACTOR:g} either way",
                      f"ratio {ratio:.4f}, clock net {100 * share:.1f}% of the estimate", ok, printed, used)


def run_peak_comparison(coarse_mv, fine_mv):
    return relative("run_peak", f"glitch_run_mv at {decks.RUN_MAX_STEP_PS:g} ps against {FINE_STEP_PS:g} ps",
                    "mv", coarse_mv, fine_mv, STEP_LIMIT, "fine")


def wrong_bits_comparison(coarse, fine):
    for count in (coarse, fine):
        if not finite(count) or count < 0 or count != int(count):
            raise BenchError(f"wrong bits: {count!r} is not a count")
    ok = coarse == fine
    printed = [("run_wrong_bits_bench", coarse), ("run_wrong_bits_fine", fine), ("run_wrong_bits_ok", int(ok))]
    return Comparison("run_wrong_bits", f"run_wrong_bits at {decks.RUN_MAX_STEP_PS:g} ps against "
                      f"{FINE_STEP_PS:g} ps", f"{coarse:g}", f"{fine:g}", "equal", f"{coarse - fine:+g}", ok, printed,
                      0.0 if ok else math.inf)


def sense_comparison(edge, cell):
    """The far clock rises on the measured edge; edge_from_waves refuses a falling one."""
    printed = [("sense_clock_before_v", edge.clock_before_v), ("sense_clock_after_v", edge.clock_after_v),
               ("sense_ok", 1)]
    return Comparison("sense", f"far clock on the measured edge, {cell}", "meas takes rise=1",
                      f"{edge.clock_before_v:.3f} V to {edge.clock_after_v:.3f} V", "rises", "low to high", True,
                      printed, 0.0)


def print_comparison(comparison):
    for name, value in comparison.printed:
        print(f"{name} = {value:.6g}", flush=True)


# waves

def first_crossing(times, values, level, start, where):
    """Time of the first crossing of level at or after start, linearly interpolated, and whether it rises."""
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level) == (after < level):
            continue
        when = times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
        if when >= start:
            return when, after > before
    raise BenchError(f"{where}: the far clock never crosses {level:g} V after {start * 1e9:g} ns")


def edge_from_waves(columns, far, vdd, start_s, stop_s, where):
    """rise_ps and glitch_mv as the bench defines them, from the wrdata of the far clock and the rails."""
    names = list(columns)
    if not names or names[0] != "time":
        raise BenchError(f"{where}: the waves' first column is {names[:1]}, not time")
    for name in (far, "v(vgnd)"):
        if name not in columns:
            raise BenchError(f"{where}: the waves hold no {name}")
    for name in names:
        if not all(math.isfinite(value) for value in columns[name]):
            raise BenchError(f"{where}: {name} holds a value that is not finite")
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{where}: the times of the waves do not increase")
    ground = columns["v(vgnd)"]
    clock = [value - base for value, base in zip(columns[far], ground)]

    # The window's end, summed in floating point, can lie a rounding error past the last time point.
    if times[-1] < stop_s <= times[-1] + ROUNDING_S:
        stop_s = times[-1]

    before = bench.value_at(times, clock, start_s, where)
    after = bench.value_at(times, clock, stop_s, where)
    low, low_rises = first_crossing(times, clock, SLOPE_LOW * vdd, start_s, where)
    high, high_rises = first_crossing(times, clock, SLOPE_HIGH * vdd, start_s, where)
    if not (low_rises and high_rises) or before >= SLOPE_LOW * vdd or after <= SLOPE_HIGH * vdd or high <= low:
        raise BenchError(f"{where}: the far clock goes from {before:.3f} V to {after:.3f} V and does not rise on "
                         "the measured edge (swapped sense)")
    rise_ps = 1e12 * (high - low) / (SLOPE_HIGH - SLOPE_LOW)

    inside = [value for when, value in zip(times, ground) if start_s <= when <= stop_s]
    inside += [bench.value_at(times, ground, start_s, where), bench.value_at(times, ground, stop_s, where)]
    return Edge(rise_ps, 1e3 * max(inside), before, after)


def edge_waves(path, bits, vdd, where):
    columns = bench.read_waves(path, where)
    start = decks.EDGE_AT_NS * 1e-9
    far = f"v(xreg.{shift_register.clock_node(bits)})"
    return edge_from_waves(columns, far, vdd, start, start + decks.EDGE_WINDOW_NS * 1e-9, where)


# decks

def same_deck(bench_path, own_text, ignored, where):
    """The bench's deck and ours hold the same lines, apart from those starting with ignored."""
    try:
        theirs = Path(bench_path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{where}: cannot read the bench's deck {bench_path} ({error})")
    kept = [[line for line in lines if not line.startswith(ignored)] for lines in (theirs, own_text.splitlines())]
    if kept[0] != kept[1]:
        raise BenchError(f"{where}: our deck is not the bench's {bench_path}")


def run_wrong_bits(folder, bits, where):
    edges, period = decks.run_edges()
    columns = bench.read_waves(Path(folder) / "run.txt", where)
    samples = bench.sampled_bits(columns, bits, decks.sample_times(edges, period, decks.SAMPLE_BEFORE_PS * 1e-12),
                                 where)
    return len(rules.wrong_bits(samples, rules.expected_outputs(decks.quiet_state(bits), len(edges))))


def added_cd_f(cell_text, netlist, where):
    """The capacitor that the bench adds between the inner rails, as bench() finds it."""
    try:
        rail = estimate.rail_ff(cell_text, str(netlist))
    except ValueError as error:
        raise BenchError(f"{where}: {error}")
    return (rules.CD_TOTAL_F * 1e15 - rail) * 1e-15


def clock_net_ff(cell_text, netlist, output, bits, cs_nodes_ff, where):
    """The clock net's part of the node estimate: the buffer's output net, every flip-flop's CLK and
    the wire. The outputs' part is added back to check the sum against the bench's figure."""
    try:
        net = estimate.net_ff(cell_text, str(netlist), output)
        clock, outputs = estimate.register_ff(shift_register.FLIP_FLOP.read_text(), bits,
                                              shift_register.PITCH_UM * shift_register.WIRE_FF_PER_UM, where)
    except ValueError as error:
        raise BenchError(f"{where}: {error}")
    total = net + clock + outputs
    if abs(total - cs_nodes_ff) > 1e-6 * abs(cs_nodes_ff):
        raise BenchError(f"{where}: the parts of the node estimate add to {total:.6g} fF, not {cs_nodes_ff:.6g} fF")
    return net + clock


# runs under signoff

def signoff_environment(environment, cell):
    missing = bench.missing_variables(environment)
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the cross-check runs under signoff")
    where = f"{cell} at {environment['SIGNOFF_CORNER']}"
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"{where}: SIGNOFF_VDD={environment['SIGNOFF_VDD']} is not a number")
    return (where, Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
            Path(environment["SIGNOFF_DIR"]), vdd)


def run_identity():
    """The commit, with "+ changes" when the tree differs from it (the report itself aside), and the date."""
    commit = run_commit(ROOT, (REPORT,))
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"{commit}, {date}"


def bench_figures(argv, environment):
    """bench() on its own folder, with every figure that it prints, also where a rule breaks."""
    try:
        return bench.bench(bench.arguments(argv), environment), None
    except bench.Failed as error:
        return error.figures, str(error)


def needed(figures, names, where):
    missing = [name for name in names if name not in figures or not finite(figures[name])]
    if missing:
        raise BenchError(f"{where}: the bench gave no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def edge_with_waves(buffer, header, netlist, register, bits, vdd, added_f, folder, where):
    deck = decks.edge_deck(buffer, header, netlist, register, bits, vdd, added_f, rules.SERIES_OHM[0],
                           waves="edge.txt")
    figures, cpu = bench.simulate(folder, deck, ["rise_ps", "glitch_mv"], where)
    return deck, figures, edge_waves(Path(folder) / "edge.txt", bits, vdd, where), cpu


def fine_run(buffer, header, netlist, register, bits, added_f, folder, where):
    deck = decks.run_deck(buffer, header, netlist, register, bits, added_f, rules.SERIES_OHM[0],
                          max_step_ps=FINE_STEP_PS)
    figures, cpu = bench.simulate(folder, deck, ["glitch_run_mv"], where)
    return deck, figures["glitch_run_mv"], run_wrong_bits(folder, bits, where), cpu


def write_results(folder, cell, comparisons, cpu, identity, failure=None, figures=None):
    """cpu: CPU seconds by part of the run."""
    result = {"cell": cell, "run": identity, "cpu_s": {part: round(spent, 1) for part, spent in cpu.items()},
              "bench_failure": failure,
              "figures": figures or {}, "comparisons": [asdict(comparison) for comparison in comparisons]}
    (Path(folder) / RESULTS).write_text(json.dumps(result, indent=1) + "\n")


def crosscheck(args, environment):
    """Every comparison on the buffer; returns whether all hold."""
    where, header, netlist, folder, vdd = signoff_environment(environment, args.cell)
    (folder / RESULTS).unlink(missing_ok=True)
    identity = run_identity()
    ports, cell_text = subckt(netlist, args.cell)
    buffer = decks.Buffer(args.cell, tuple(ports), args.input, args.output, args.inverting)
    added_f = added_cd_f(cell_text, netlist, where)

    # the bench's own figures
    argv = ["--cell", args.cell, "--input", args.input, "--output", args.output, "--bits", str(args.bits)]
    argv += ["--inverting"] if args.inverting else []
    bench_folder = folder / "bench"
    bench_folder.mkdir(parents=True, exist_ok=True)
    recorded, failure = bench_figures(argv, dict(environment, SIGNOFF_DIR=str(bench_folder)))
    figures = needed(recorded, NEEDED, where)
    if abs(figures["cd_ff"] - figures["cd_rail_ff"] - added_f * 1e15) > 1e-6 * figures["cd_ff"]:
        raise BenchError(f"{where}: the bench added {figures['cd_ff'] - figures['cd_rail_ff']:.6g} fF, "
                         f"not {added_f * 1e15:.6g} fF")

    # the edge again with its waves, and the 500 MHz run at the fine step, on the bench's register
    register = bench_folder / f"register_{args.bits}.sp"
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        edge_job = pool.submit(edge_with_waves, buffer, header, netlist, register, args.bits, vdd, added_f,
                               folder / "edge_waves", f"{where}, edge with waves")
        fine_job = pool.submit(fine_run, buffer, header, netlist, register, args.bits, added_f,
                               folder / "run_fine", f"{where}, {decks.RUN_MHZ:g} MHz run at {FINE_STEP_PS:g} ps")
        edge_deck, rerun, edge, edge_cpu = edge_job.result()
        fine_deck, fine_peak, fine_wrong, fine_cpu = fine_job.result()
    same_deck(bench_folder / "edge_1" / "deck.sp", edge_deck, ("set wr_", "wrdata "), where)
    same_deck(bench_folder / "run" / "deck.sp", fine_deck, (".tran ",), where)
    print(f"rise_rerun_ps = {rerun['rise_ps']:.6g}", flush=True)
    print(f"glitch_edge_rerun_mv = {rerun['glitch_mv']:.6g}", flush=True)

    clock_ff = clock_net_ff(cell_text, netlist, args.output, args.bits, figures["cs_nodes_ff"], where)
    comparisons = [
        rise_comparison(figures["rise_ps_1"], edge.rise_ps, args.cell),
        glitch_comparison(figures["glitch_edge_mv_1"], edge.glitch_mv, args.cell),
        sense_comparison(edge, args.cell),
        f0_comparison(figures["f0_mhz"], figures["cd_ff"]),
        bound_comparison(figures["bound_mv"], vdd, figures["cs_ff"], figures["cd_ff"]),
        cs_comparison(figures["cs_ff"], figures["cs_nodes_ff"], clock_ff),
        run_peak_comparison(figures["glitch_run_mv"], fine_peak),
        wrong_bits_comparison(figures["run_wrong_bits"], fine_wrong),
    ]
    for comparison in comparisons:
        print_comparison(comparison)
    cpu = {"the bench": figures["bench_cpu_s"], "the edge with waves": edge_cpu,
           f"the run at {FINE_STEP_PS:g} ps": fine_cpu}
    print(f"run_fine_cpu_s = {fine_cpu:.6g}", flush=True)
    print(f"crosscheck_cpu_s = {sum(cpu.values()):.6g}", flush=True)
    write_results(folder, args.cell, comparisons, cpu, identity, failure, figures)
    if failure:
        print(f"{PROGRAM}: the bench itself fails: {failure}", file=sys.stderr)
    return failure is None and all(comparison.ok for comparison in comparisons)


def sense(args, environment):
    """The measured edge of one cell with its waves: the bench's meas against the waves, and the sense."""
    where, header, netlist, folder, vdd = signoff_environment(environment, args.cell)
    (folder / RESULTS).unlink(missing_ok=True)
    identity = run_identity()
    ports, cell_text = subckt(netlist, args.cell)
    buffer = decks.Buffer(args.cell, tuple(ports), args.input, args.output, args.inverting)
    register = bench.write_register(folder, args.bits)
    _, figures, edge, cpu = edge_with_waves(buffer, header, netlist, register, args.bits, vdd,
                                            added_cd_f(cell_text, netlist, where), folder / "edge_waves",
                                            f"{where}, edge with waves")
    comparisons = [rise_comparison(figures["rise_ps"], edge.rise_ps, args.cell),
                   glitch_comparison(figures["glitch_mv"], edge.glitch_mv, args.cell),
                   sense_comparison(edge, args.cell)]
    for comparison in comparisons:
        print_comparison(comparison)
    print(f"crosscheck_cpu_s = {cpu:.6g}", flush=True)
    write_results(folder, args.cell, comparisons, {"the edge with waves": cpu}, identity)
    return all(comparison.ok for comparison in comparisons)


# configuration and report

def run_folder(name, corner=CORNER, config=CONFIG):
    """Where `signoff sim` runs bench name when both benches of the configuration run together."""
    return ROOT / "build" / "signoff" / f"{config.stem}.sim.{BENCH_NAME}+{SENSE_NAME}" / "spec" / name / corner


def command(mode, cell):
    return configs.bench_command(cell, ["--bits", str(BITS)], program=f"/usr/bin/python3 {PROGRAM} {mode}")


def write_config(config=CONFIG):
    benches = [(BENCH_NAME, CHECKED.cell, command("run", CHECKED)),
               (SENSE_NAME, INVERTED.cell, command("sense", INVERTED))]
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(configs.config_text(f"{PROGRAM} config", benches, "ours"))
    for name in (BENCH_NAME, SENSE_NAME):
        (run_folder(name, config=config) / RESULTS).unlink(missing_ok=True)
    print(f"wrote {config.relative_to(ROOT)}")


def read_results(path):
    try:
        result = json.loads(Path(path).read_text(encoding="utf-8"))
        rows = [Comparison(**row) for row in result["comparisons"]]
        if not all(finite(spent) for spent in result["cpu_s"].values()) or not isinstance(result["run"], str):
            raise ValueError("the CPU seconds or the run are garbled")
        return result, rows
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"{path}: no results of the cross-check ({error}); see command.log beside it")


def report_text(results):
    """results: (bench name, result, comparisons) for the buffer and then the inverter."""
    lines = [f"<!-- Written by {PROGRAM} report from one `make tspc-crosscheck` run; do not edit. -->",
             "# Cross-check of the TSPC bench", ""]
    lines += [
        f"Each figure that the TSPC bench reports and signoff does not simulate again is compared here at one "
        f"point, {CHECKED.cell} at {CORNER} with {BITS} bits, against a hand figure or a second simulation. "
        f"`make tspc-crosscheck` runs `{PROGRAM} run` as the signoff bench {BENCH_NAME}. It runs the bench's "
        f"own bench() in a folder of its own, then runs the edge at {rules.SERIES_OHM[0]:g} ohm again with its "
        f"waves and the {decks.RUN_MHZ:g} MHz run at a {FINE_STEP_PS:g} ps largest step in place of "
        f"{decks.RUN_MAX_STEP_PS:g} ps, each deck otherwise exactly the bench's. The bench {SENSE_NAME} runs the "
        f"same edge on {INVERTED.cell}, whose input falls on the measured edge, and its bench column is the meas "
        "of that same deck.",
        "",
        "From the waves we take the 20% and 80% crossings of the far clock over the inner VGND, linearly "
        "interpolated, and divide their distance by 0.6 as the bench does for rise_ps. glitch_edge_mv is the "
        "peak of the inner VGND over the edge's window. The far clock must be below 20% of Vdd before the "
        "edge, above 80% at the end of the window, and cross both levels rising first, so a swapped sense "
        "fails. The hand f0 is 1/(2 pi sqrt(2 L Cd)) with L = 10 nH and the bench's cd_ff, and the hand bound "
        "is Vdd Cs / (2 (Cd + Cs)) from its cs_ff and cd_ff. The measured f0 lies a few percent under the hand "
        "figure because the register's and the buffer's own devices add capacitance between the inner rails "
        "that the added capacitor does not account for. The clock net's share of cs_nodes_ff counts the "
        "buffer's output net, every flip-flop's CLK and the clock wire.",
        "",
        "A difference is the bench's figure less the second, over the second.",
        "",
        "| figure | bench | second | tolerance | difference | result | run |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, result, comparisons in results:
        for row in comparisons:
            lines.append(f"| {row.figure} | {row.bench} | {row.second} | {row.tolerance} | {row.difference} | "
                         f"{'pass' if row.ok else 'FAIL'} | {result['run']} |")
    lines.append("")
    for row in (row for _, _, rows in results for row in rows if row.ok and row.used >= CLOSE):
        lines += [f"{row.figure} uses {100 * row.used:.2f}% of its tolerance.", ""]
    for name, result, _ in results:
        if result.get("bench_failure"):
            lines += [f"The bench broke a rule of its own in {name}: {result['bench_failure']}", ""]
    total = sum(spent for _, result, _ in results for spent in result["cpu_s"].values())
    parts = "; ".join(", ".join(f"{spent:.0f} s for {part}" for part, spent in result["cpu_s"].items()) +
                      f" in {name}" for name, result, _ in results)
    lines.append(f"The run took {total:.0f} CPU seconds ({parts}).")
    return "\n".join(lines) + "\n"


def write_report(paths, report=REPORT):
    """paths: {bench name: results file}. Returns whether every comparison holds."""
    results = []
    for name, path in paths.items():
        result, comparisons = read_results(path)
        if not comparisons:
            raise BenchError(f"{path}: no comparisons")
        results.append((name, result, comparisons))
    report.write_text(report_text(results))
    print(f"wrote {report.relative_to(ROOT) if report.is_relative_to(ROOT) else report}")
    return all(row.ok for _, result, rows in results for row in rows) and not any(
        result.get("bench_failure") for _, result, _ in results)


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("config", help=f"write {CONFIG.relative_to(ROOT)}")
    modes.add_parser("report", help=f"write {REPORT.relative_to(ROOT)} from the runs' results")
    for mode, text in (("run", "every comparison on one buffer (under signoff)"),
                       ("sense", "the measured edge's sense on one cell (under signoff)")):
        command_parser = modes.add_parser(mode, help=text)
        command_parser.add_argument("--cell", required=True)
        command_parser.add_argument("--input", default="A")
        command_parser.add_argument("--output", required=True)
        command_parser.add_argument("--inverting", action="store_true")
        command_parser.add_argument("--bits", type=int, default=BITS)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        if args.mode == "config":
            write_config()
            return 0
        if args.mode == "report":
            ok = write_report({name: run_folder(name) / RESULTS for name in (BENCH_NAME, SENSE_NAME)})
        elif args.mode == "run":
            ok = crosscheck(args, os.environ)
        else:
            ok = sense(args, os.environ)
    except (BenchError, rules.RuleBroken, ValueError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    if not ok:
        print(f"{PROGRAM}: a comparison is outside its tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
