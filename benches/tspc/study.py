#!/usr/bin/env python3
"""TSPC bench runs outside CI: our clock cells beside the kit's, the 96-bit register and the fmax searches."""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "drive"))

import configs  # noqa: E402
from bench import SHORT_BITS  # noqa: E402
from spice import BenchError, ChildFailed, ngspice_version, run_child, run_commit  # noqa: E402

PROGRAM = "benches/tspc/study.py"
BUILD = ROOT / "build" / "tspc"
RUNS = BUILD / "runs"
CONFIGS = {"ours": BUILD / "tspc_ours.toml", "kit": BUILD / "tspc_kit.toml"}
REPORT = ROOT / "reports" / "tspc.md"
REPORT_TABLE = ROOT / "reports" / "tspc.tsv"

FMAX_COMMAND = "/usr/bin/python3 benches/tspc/fmax.py"
BITS96_OPTIONS = ("--bits", "96", "--cd-per-cs", "4", "--free-supply")
IDEAL_BENCH = "tspc_fmax_register"
REGISTER = "register"
# a bench's time-out in signoff; each ngspice deck has its own in bench.py
BENCH_MINUTES = 600

# what each run must print
BENCH_FIGURES = (
    "fmax_ideal_mhz", "cs_ff", "rise_ideal_ps", "cs_nodes_ff", "cd_ff", "cd_rail_ff", "f0_mhz", "q", "bound_mv",
    "rseries_ohm_1", "rise_ps_1", "glitch_edge_mv_1", "rseries_ohm_2", "rise_ps_2", "glitch_edge_mv_2",
    "rseries_ohm_3", "rise_ps_3", "glitch_edge_mv_3", "glitch_edge_mv", "glitch_run_mv", "run_wrong_bits",
    "glitch_edge_margin_mv", "glitch_run_margin_mv", "slope_ratio", "trend_ok", "bench_cpu_s")
# The 96-bit run in reports/tspc.md predates the bench's glitch_run_late_mv.
BENCH_FIGURES_32 = tuple(name for figure in BENCH_FIGURES
                         for name in ((figure, "glitch_run_late_mv") if figure == "glitch_run_mv" else (figure,)))
FMAX_FIGURES = ("fmax_mhz", "fmax_bracket_mhz", "bench_cpu_s")
IDEAL_SEARCH = ("fmax_ideal_mhz", "fmax_ideal_bracket_mhz")
IDEAL_FIGURES = (f"fmax_ideal_mhz_{SHORT_BITS}", f"fmax_ideal_bracket_mhz_{SHORT_BITS}", "fmax_ideal_mhz_32",
                 "fmax_ideal_bracket_mhz_32",
                 "bench_cpu_s")
# measured around signoff sim by this script
TIME_FIGURES = ("sim_wall_s", "sim_cpu_s", "sim_runs")

# the specification's rows (signoff/widedrive.limits.toml) and the 500 MHz run's rule
LIMITS = {
    "glitch_edge_margin_mv": ("min", 0.0),
    "glitch_run_margin_mv": ("min", 0.0),
    "slope_ratio": ("max", 1.0),
    "trend_ok": ("min", 1.0),
    "run_wrong_bits": ("max", 0.0),
}

# bisection steps are rounded to 0.1 MHz
AGREEMENT_SLACK_MHZ = 1e-6

NAME = r"[a-z][a-z0-9_]*"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LOG_FIGURE = re.compile(rf"^\s*({NAME})\s*=\s*(\S+)\s*$")
LINE_FIGURE = re.compile(rf"({NAME})=(\S+)")
FIRST_LINE = re.compile(r"# written by (.+?); run: (.+)")
FIELDS = ("cell", "corner", "bits", "figure", "value")
REPORT_FIELDS = ("table", "run") + FIELDS


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    table: Path
    target: str
    figures: tuple


KINDS = {
    "bits32": Kind("bits32", BUILD / "figures.tsv", "make tspc-kit", BENCH_FIGURES_32),
    "bits96": Kind("bits96", BUILD / "figures96.tsv", "make tspc96", BENCH_FIGURES),
    "fmax": Kind("fmax", BUILD / "fmax.tsv", "make tspc-fmax", FMAX_FIGURES),
    "ideal": Kind("ideal", BUILD / "fmax_ideal.tsv", "make tspc-fmax", IDEAL_FIGURES),
}


@dataclass(frozen=True)
class Run:
    kind: str
    side: str
    cell: str
    bench: str
    corner: str
    bits: int

    @property
    def where(self):
        return f"{self.cell} at {self.corner}"


# benches and configurations

def short_name(cell):
    return cell.split("__", 1)[1]


def bench_name(kind, side, cell):
    prefix = {"bits32": "tspc_", "bits96": "tspc96_", "fmax": "tspc_fmax_"}[kind]
    return prefix + ("kit_" if side == "kit" else "") + short_name(cell)


def side_cells(side):
    return configs.OUR_CELLS if side == "ours" else configs.KIT_CELLS


def config_benches(side):
    benches = []
    for cell in side_cells(side):
        benches += [
            (bench_name("bits32", side, cell.cell), cell.cell, configs.bench_command(cell)),
            (bench_name("bits96", side, cell.cell), cell.cell, configs.bench_command(cell, BITS96_OPTIONS)),
            (bench_name("fmax", side, cell.cell), cell.cell,
             configs.bench_command(cell, program=f"{FMAX_COMMAND} buffered")),
        ]
    if side == "ours":
        # The register alone does not depend on the cell, but signoff runs a command bench on one.
        first = configs.OUR_CELLS[0]
        benches.append((IDEAL_BENCH, first.cell, configs.bench_command(first, program=f"{FMAX_COMMAND} ideal")))
    return benches


def write_configs(step):
    BUILD.mkdir(parents=True, exist_ok=True)
    for side, path in CONFIGS.items():
        path.write_text(configs.config_text(f"{PROGRAM} {step}", config_benches(side), side, BENCH_MINUTES))


def corner_names():
    return [corner["name"] for corner in configs.corners()]


def typical_corner():
    typical = [corner["name"] for corner in configs.corners() if corner.get("process") == "tt"]
    if len(typical) != 1:
        raise StudyError(f"{configs.LIMITS}: {len(typical)} corners of process tt, not one")
    return typical[0]


def planned_runs(kind):
    if kind == "ideal":
        return [Run("ideal", "ours", REGISTER, IDEAL_BENCH, corner, 32) for corner in corner_names()]
    corners = [typical_corner()] if kind == "bits96" else corner_names()
    bits = 96 if kind == "bits96" else 32
    runs = []
    for corner in corners:
        for ours, kit in zip(configs.OUR_CELLS, configs.KIT_CELLS):
            for side, cell in (("ours", ours), ("kit", kit)):
                runs.append(Run(kind, side, cell.cell, bench_name(kind, side, cell.cell), corner, bits))
    return runs


# figures of one run

def number(text, where, name):
    if not NUMBER.fullmatch(text):
        raise StudyError(f"{where}: {name} = {text} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise StudyError(f"{where}: {name} = {text} is not finite")
    return value


def line_figures(output, bench, corner, where):
    """The figures on signoff sim's line for the bench at the corner: "BENCH CORNER: a=1, b=2"."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise StudyError(f"{where}: signoff sim printed {len(lines)} lines for {bench} at {corner}, not one")
    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        match = LINE_FIGURE.fullmatch(item)
        if not match:
            raise StudyError(f"{where}: signoff sim printed no figures but {lines[0][len(prefix):]!r}")
        name, text = match.groups()
        if name in figures:
            raise StudyError(f"{where}: {name} is printed twice")
        figures[name] = number(text, where, name)
    return figures


def log_figures(text, where):
    """The "name = value" lines of a bench's command.log, in their order."""
    figures = {}
    for line in text.splitlines():
        match = LOG_FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise StudyError(f"{where}: command.log prints {name} twice")
        figures[name] = number(value, where, name)
    return figures


def run_figures(output, log_text, bench, corner, expected, where):
    """Every figure of one run. The command.log's values are taken, at full precision, where it is
    there; signoff's line must then hold the same names and agree to its five digits."""
    figures = line_figures(output, bench, corner, where)
    if log_text is not None:
        logged = log_figures(log_text, where)
        if list(logged) != list(figures):
            raise StudyError(f"{where}: command.log prints {', '.join(logged) or 'nothing'} and signoff sim "
                             f"{', '.join(figures)}")
        for name, value in logged.items():
            if not math.isclose(value, figures[name], rel_tol=1e-4, abs_tol=1e-9):
                raise StudyError(f"{where}: {name} is {value:g} in command.log and {figures[name]:g} in signoff sim's line")
        figures = logged
    missing = [name for name in expected if name not in figures]
    if missing:
        raise StudyError(f"{where}: the run printed no {', '.join(missing)}")
    return figures


def last_line(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def failure_text(output, bench, corner):
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    return lines[0] if lines else last_line(output)


# running signoff sim

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_identity(parallel):
    """Commit and date of a run; changes to the report itself do not count."""
    commit = run_commit(ROOT, (REPORT, REPORT_TABLE))
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"commit {commit}, {date}, {ngspice_version(ROOT)}, {parallel} signoff sims at once"


@dataclass(frozen=True)
class Sim:
    """One signoff sim: one corner of one configuration, and one bench or more."""
    runs: tuple

    @property
    def side(self):
        return self.runs[0].side

    @property
    def corner(self):
        return self.runs[0].corner

    @property
    def name(self):
        return self.runs[0].bench if len(self.runs) == 1 else f"{self.runs[0].kind}_{self.side}"

    @property
    def where(self):
        return ", ".join(run.cell for run in self.runs) + f" at {self.corner}"


def planned_sims(kind):
    """A sim for each run, but the 96-bit benches of one side share theirs, so that its fmax_ideal
    search on the 96-bit register (over an hour) runs once for both cells."""
    runs = planned_runs(kind)
    if kind != "bits96":
        return [Sim((run,)) for run in runs]
    keys = list(dict.fromkeys((run.side, run.corner) for run in runs))
    return [Sim(tuple(run for run in runs if (run.side, run.corner) == key)) for key in keys]


def simulate(sim):
    """The figures of every run of one signoff sim, or the failure naming each cell and corner."""
    folder = RUNS / sim.name
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / sim.corner
    log = folder / f"{sim.corner}.log"
    config = CONFIGS[sim.side]
    command = ["signoff", "sim", str(shown(config)), *[run.bench for run in sim.runs], "--corner", sim.corner,
               "--out", str(shown(out)), "-j", str(len(sim.runs))]
    started = time.monotonic()
    try:
        cpu = run_child(command, ROOT, log, sim.where, timeout=BENCH_MINUTES * 60 + 600)
        failed = False
    except ChildFailed as error:
        cpu, failed = error.cpu, True
    wall = time.monotonic() - started
    output = log.read_text(encoding="utf-8", errors="replace") if log.is_file() else ""

    results = {}
    problems = []
    for run in sim.runs:
        command_log = out / "spec" / run.bench / run.corner / "command.log"
        log_text = command_log.read_text(encoding="utf-8", errors="replace") if command_log.is_file() else None
        try:
            figures = run_figures(output, log_text, run.bench, run.corner, KINDS[run.kind].figures, run.where)
        except StudyError as error:
            problems.append(f"{run.where}: signoff sim failed: {failure_text(output, run.bench, run.corner)}"
                            if failed else str(error))
            continue
        figures.update(sim_wall_s=wall, sim_cpu_s=cpu, sim_runs=len(sim.runs))
        results[run] = figures
    if failed and not problems:
        problems.append(f"{sim.where}: signoff sim exited non-zero: {last_line(output)}")
    if problems:
        raise StudyError("; ".join(problems) + f" (see {shown(log)})")
    return results


def simulate_all(sims, parallel):
    """Every sim, up to parallel at once; any failure stops the step after the others end."""
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {pool.submit(simulate, sim): sim for sim in sims}
        for future in concurrent.futures.as_completed(futures):
            sim = futures[future]
            try:
                found = future.result()
            except (StudyError, BenchError) as error:
                failures.append(str(error))
                print(f"failed: {error}", file=sys.stderr, flush=True)
                continue
            results.update(found)
            cpu = sum(figures["bench_cpu_s"] for figures in found.values())
            print(f"{sim.name} at {sim.corner}: {next(iter(found.values()))['sim_wall_s']:.0f} s wall, "
                  f"{cpu:.0f} s bench CPU", flush=True)
    if failures:
        raise StudyError(f"{len(failures)} of {len(sims)} signoff sims failed:\n  " + "\n  ".join(failures))
    return [(run, results[run]) for sim in sims for run in sim.runs]


# tables

@dataclass
class Table:
    kind: str
    writer: str
    run: str
    rows: list

    def value(self, cell, corner, figure, bits=None):
        found = [row["value"] for row in self.rows if (row["cell"], row["corner"], row["figure"]) == (cell, corner, figure)
                 and (bits is None or row["bits"] == bits)]
        if len(found) != 1:
            raise StudyError(f"{KINDS[self.kind].table}: {len(found)} values of {figure} for {cell} at {corner}")
        return found[0]

    def cells(self):
        return list(dict.fromkeys(row["cell"] for row in self.rows))

    def corners(self):
        return list(dict.fromkeys(row["corner"] for row in self.rows))


def table_rows(kind, results):
    """Rows of a table; the ideal searches' figures name their register's length, which goes to bits."""
    rows = []
    for run, figures in results:
        for name, value in figures.items():
            bits = run.bits
            split = re.fullmatch(r"(.+)_(\d+)", name)
            if kind == "ideal" and split and split.group(1) in IDEAL_SEARCH:
                name, bits = split.group(1), int(split.group(2))
            rows.append({"cell": run.cell, "corner": run.corner, "bits": bits, "figure": name, "value": value})
    return rows


def printed_name(kind, row):
    if kind == "ideal" and row["figure"] in IDEAL_SEARCH:
        return f"{row['figure']}_{row['bits']}"
    return row["figure"]


def write_table(path, table):
    lines = [f"# written by {table.writer}; run: {table.run}", "\t".join(FIELDS)]
    for row in table.rows:
        lines.append("\t".join([row["cell"], row["corner"], str(row["bits"]), row["figure"], f"{row['value']:.10g}"]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(kind, path=None):
    path = Path(path or KINDS[kind].table)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot read the table ({error})")
    first = FIRST_LINE.fullmatch(lines[0]) if lines else None
    if not first:
        raise StudyError(f"{path}:1: the first line does not name its writer and run")
    if len(lines) < 2 or lines[1].split("\t") != list(FIELDS):
        raise StudyError(f"{path}:2: the header is not {' '.join(FIELDS)}")
    rows = []
    for number_, line in enumerate(lines[2:], start=3):
        fields = line.split("\t")
        where = f"{path}:{number_}"
        if len(fields) != len(FIELDS) or not all(fields[:2]) or not fields[2].isdigit():
            raise StudyError(f"{where}: unreadable row {line!r}")
        rows.append({"cell": fields[0], "corner": fields[1], "bits": int(fields[2]), "figure": fields[3],
                     "value": number(fields[4], where, fields[3])})
    if not rows:
        raise StudyError(f"{path}: no figures")
    table = Table(kind, first.group(1), first.group(2), rows)

    # every run of the table holds every figure its kind prints
    expected = KINDS[kind].figures + TIME_FIGURES
    for cell in table.cells():
        for corner in table.corners():
            names = {printed_name(kind, row) for row in rows if (row["cell"], row["corner"]) == (cell, corner)}
            missing = [name for name in expected if name not in names]
            if missing:
                raise StudyError(f"{path}: {cell} at {corner} has no {', '.join(missing)}")
    return table


# rules of the report

def miss_note(figure, value):
    """Where a figure misses its row: the note written beside it, else None."""
    if figure not in LIMITS:
        return None
    side, limit = LIMITS[figure]
    if side == "min" and value < limit:
        return f"miss, below {limit:g}"
    if side == "max" and value > limit:
        return f"miss, above {limit:g}"
    return None


def ideal_agreement(short_mhz, short_bracket, long_mhz, long_bracket):
    """Whether the short register's fmax_ideal stands for the long one's: within the last bisection
    step, the wider of the two searches' last brackets. Returns (agrees, difference, step)."""
    if short_bracket <= 0 or long_bracket <= 0:
        raise StudyError(f"a last bisection step of {min(short_bracket, long_bracket):g} MHz is not positive")
    step = max(short_bracket, long_bracket)
    difference = abs(long_mhz - short_mhz)
    return difference <= step + AGREEMENT_SLACK_MHZ, difference, step


def ideal_rows(table):
    rows = []
    for corner in table.corners():
        short = table.value(REGISTER, corner, "fmax_ideal_mhz", SHORT_BITS)
        long = table.value(REGISTER, corner, "fmax_ideal_mhz", 32)
        agrees, difference, step = ideal_agreement(
            short, table.value(REGISTER, corner, "fmax_ideal_bracket_mhz", SHORT_BITS),
            long, table.value(REGISTER, corner, "fmax_ideal_bracket_mhz", 32))
        rows.append({"corner": corner, "short": short, "long": long, "difference": difference, "step": step,
                     "agrees": agrees})
    return rows


def disagreements(table):
    return [f"at {row['corner']} the 32-bit register's fmax_ideal_mhz {row['long']:g} and the "
            f"{SHORT_BITS}-bit register's {row['short']:g} differ by {row['difference']:.1f} MHz, more than the last bisection step "
            f"{row['step']:.1f} MHz; the short register must be lengthened"
            for row in ideal_rows(table) if not row["agrees"]]


# report

def value_text(figure, value):
    if figure.endswith("_mhz") and figure not in ("f0_mhz",):
        return f"{value:.1f}"
    if value == int(value) and abs(value) < 1e6:
        return f"{value:.0f}"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def noted(figure, value):
    note = miss_note(figure, value)
    return value_text(figure, value) + (f" ({note})" if note else "")


def ordered_cells(table):
    order = [cell.cell for pair in zip(configs.OUR_CELLS, configs.KIT_CELLS) for cell in pair]
    return [cell for cell in order if cell in table.cells()] + [cell for cell in table.cells() if cell not in order]


def figure_table(table, corner):
    cells = ordered_cells(table)
    lines = ["| figure | " + " | ".join(cells) + " |", "|---|" + "---:|" * len(cells)]
    for figure in KINDS[table.kind].figures:
        lines.append(f"| {figure} | " + " | ".join(noted(figure, table.value(cell, corner, figure))
                                                    for cell in cells) + " |")
    return "\n".join(lines)


def misses(table):
    found = []
    for corner in table.corners():
        for cell in ordered_cells(table):
            for figure in LIMITS:
                value = table.value(cell, corner, figure)
                note = miss_note(figure, value)
                if note:
                    found.append(f"- {cell} at {corner}, {KINDS[table.kind].target}: {figure} = "
                                 f"{value_text(figure, value)} ({note})")
    return found


def times_table(table):
    lines = ["| cell | corner | bench CPU (s) | signoff sim CPU (s) | signoff sim wall (s) |", "|---|---|---:|---:|---:|"]
    totals = [0.0, 0.0]
    for corner in table.corners():
        for cell in ordered_cells(table):
            bench_cpu = table.value(cell, corner, "bench_cpu_s")
            sim_cpu = table.value(cell, corner, "sim_cpu_s")
            shared = table.value(cell, corner, "sim_runs")
            totals[0] += bench_cpu
            totals[1] += sim_cpu / shared
            note = f", shared by {shared:.0f} cells" if shared > 1 else ""
            lines.append(f"| {cell} | {corner} | {bench_cpu:.0f} | {sim_cpu:.0f}{note} | "
                         f"{table.value(cell, corner, 'sim_wall_s'):.0f}{note} |")
    lines.append(f"| all | | {totals[0]:.0f} | {totals[1]:.0f} | |")
    return "\n".join(lines)


def missing_text(kind):
    return [f"No run of `{KINDS[kind].target}` is in build/tspc.", ""]


def markdown(tables, writer):
    lines = [
        f"<!-- Written by {writer} from the tables in build/tspc; do not edit. -->",
        "# TSPC load bench: our clock cells beside the kit's",
        "",
        "Each clock cell drives a shift register of TSPC flip-flops on a supply with bond wires, as "
        "doc/tspc_bench.md describes. Our clkbuf_16 and clkinv_16 run beside the kit's cells of the same names, "
        "each extracted with rc, through `signoff sim` on build/tspc/tspc_ours.toml and build/tspc/tspc_kit.toml, "
        "which benches/tspc/configs.py writes. The corners are those of signoff/widedrive.limits.toml. A figure "
        "that misses a row of the specification (glitch margins below 0, slope_ratio above 1, trend_ok below 1) "
        "or the 500 MHz run's rule (run_wrong_bits above 0) is marked as a miss beside its value. Each table "
        "names its run: the commit, with \"+ changes\" where the tree differed from it, and the date.",
        "",
        "## Misses",
        "",
    ]
    found = [line for kind in ("bits32", "bits96") if kind in tables for line in misses(tables[kind])]
    lines += found or ["No figure of the tables below misses its row."]
    lines += [""]

    lines += ["## 32-bit register", ""]
    if "bits32" in tables:
        table = tables["bits32"]
        lines += [f"Run: {table.run}.", ""]
        for corner in table.corners():
            lines += [f"### {corner}", "", figure_table(table, corner), ""]
    else:
        lines += missing_text("bits32")

    lines += ["## 96-bit register at tt", ""]
    if "bits96" in tables:
        table = tables["bits96"]
        lines += [
            f"Run: {table.run}.", "",
            "At 96 bits no Cd meets both the 700 to 800 MHz window of f0 and Cd of at least 4 Cs, so this run takes "
            "Cd = 4 Cs and reports f0_mhz and q without bounding them (design review R18). fmax_ideal_mhz is "
            "searched on the 96-bit register itself, and slope_ratio is taken against it.", ""]
        for corner in table.corners():
            lines += [f"### {corner}", "", figure_table(table, corner), ""]
    else:
        lines += missing_text("bits96")

    lines += ["## fmax through the buffer", ""]
    if "fmax" in tables:
        table = tables["fmax"]
        corners = table.corners()
        lines += [
            f"Run: {table.run}.", "",
            "fmax_mhz is the highest frequency at which the 32-bit register shifts every bit right for the "
            "bench's data pattern when clocked through the cell and the supply model (Cd 2.25 pF, the least "
            "series resistance). Each step runs the 500 MHz run's deck at its frequency for the flush and 16 "
            "more cycles, and samples every output where an input edge starts, from the first cycle after the flush. "
            "The search is that of fmax_ideal_mhz, eight coarse frequencies from 1 GHz, then five bisections. It "
            "is reported only. Each entry gives fmax_mhz and, in parentheses, the last bisection step.", "",
            "| cell | " + " | ".join(f"{corner} (MHz)" for corner in corners) + " |",
            "|---|" + "---:|" * len(corners)]
        for cell in ordered_cells(table):
            lines.append(f"| {cell} | " + " | ".join(
                f"{table.value(cell, corner, 'fmax_mhz'):.1f} ({table.value(cell, corner, 'fmax_bracket_mhz'):.1f})"
                for corner in corners) + " |")
        lines += [""]
    else:
        lines += missing_text("fmax")

    lines += ["## fmax_ideal of the short register", ""]
    if "ideal" in tables:
        table = tables["ideal"]
        lines += [
            f"Run: {table.run}.", "",
            f"The bench finds fmax_ideal_mhz on a short register of {SHORT_BITS} flip-flops. Here the same search also "
            "runs on the 32-bit "
            "register alone, with the ideal clock and supply, and the two must agree within the last bisection "
            "step (the wider of the two searches' last brackets).", "",
            f"| corner | {SHORT_BITS}-bit (MHz) | 32-bit (MHz) | difference (MHz) | last step (MHz) | agree |",
            "|---|---:|---:|---:|---:|---|"]
        rows = ideal_rows(table)
        for row in rows:
            lines.append(f"| {row['corner']} | {row['short']:.1f} | {row['long']:.1f} | {row['difference']:.1f} | "
                         f"{row['step']:.1f} | {'yes' if row['agrees'] else 'no'} |")
        lines += [""]
        apart = [row for row in rows if not row["agrees"]]
        if apart:
            higher = all(row["short"] > row["long"] for row in apart)
            lines += [
                f"The two disagree at {len(apart)} of {len(rows)} corners, so the short register must be lengthened "
                "and `make tspc-fmax` exits non-zero." + (
                    " The short register's figure is the higher one there, which makes each bench's slope_ratio "
                    "larger than against the 32-bit register, by the same share." if higher else ""), ""]
    else:
        lines += missing_text("ideal")

    lines += [
        "## Run times", "",
        "bench CPU is bench_cpu_s as the bench prints it, the CPU of its ngspice runs and its own. The "
        "fmax_ideal_mhz search is counted in the bench that ran it. A 32-bit bench runs it for itself, since "
        "each has a `signoff sim` of its own, and the two 96-bit benches of one configuration share one sim and "
        "one search. signoff sim CPU and wall are measured around the whole `signoff sim`, extraction included, "
        "and a shared sim is counted once in the sum.", ""]
    titles = {"bits32": "32-bit register", "bits96": "96-bit register", "fmax": "fmax through the buffer",
              "ideal": f"fmax_ideal of the {SHORT_BITS}-bit and 32-bit registers"}
    for kind, title in titles.items():
        if kind in tables:
            lines += [f"### {title}", "", f"Run: {tables[kind].run}.", "", times_table(tables[kind]), ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def report_table_text(tables, writer):
    lines = [f"# written by {writer}", "\t".join(REPORT_FIELDS)]
    for kind, table in tables.items():
        for row in table.rows:
            lines.append("\t".join([kind, table.run, row["cell"], row["corner"], str(row["bits"]), row["figure"],
                                    f"{row['value']:.10g}"]))
    return "\n".join(lines) + "\n"


def render():
    tables = {kind: read_table(kind) for kind, spec in KINDS.items() if spec.table.exists()}
    if not tables:
        raise StudyError("build/tspc holds no table; run `make tspc-kit`, `make tspc96` or `make tspc-fmax`")
    writer = f"{PROGRAM} report"
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(markdown(tables, writer))
    REPORT_TABLE.write_text(report_table_text(tables, writer))
    print(f"wrote {shown(REPORT)} and {shown(REPORT_TABLE)}")


# steps

def run_kinds(step, kinds, parallel):
    write_configs(step)
    identity = run_identity(parallel)
    started = time.monotonic()
    sims = [sim for kind in kinds for sim in planned_sims(kind)]
    for kind in kinds:
        KINDS[kind].table.unlink(missing_ok=True)
    print(f"{len(sims)} runs of signoff sim, {parallel} at once, under {shown(RUNS)}", flush=True)
    results = simulate_all(sims, parallel)
    wall = time.monotonic() - started
    tables = {}
    for kind in kinds:
        rows = table_rows(kind, [(run, figures) for run, figures in results if run.kind == kind])
        tables[kind] = Table(kind, f"{PROGRAM} {step}", f"{identity}, {wall:.0f} s wall", rows)
        write_table(KINDS[kind].table, tables[kind])
        print(f"wrote {shown(KINDS[kind].table)}")
    return tables


def step_kit(parallel):
    run_kinds("kit", ["bits32"], parallel)


def step_bits96(parallel):
    run_kinds("bits96", ["bits96"], parallel)


def step_fmax(parallel):
    tables = run_kinds("fmax", ["ideal", "fmax"], parallel)
    wrong = disagreements(tables["ideal"])
    if wrong:
        render()
        raise StudyError("; ".join(wrong))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="TSPC bench runs outside CI and their report")
    parser.add_argument("step", choices=["configs", "kit", "bits96", "fmax", "report"])
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="signoff sim runs at once")
    arguments = parser.parse_args(argv)
    try:
        if arguments.jobs < 1:
            raise StudyError(f"--jobs {arguments.jobs} is not a count of runs")
        if arguments.step == "configs":
            write_configs("configs")
        elif arguments.step == "report":
            render()
        else:
            {"kit": step_kit, "bits96": step_bits96, "fmax": step_fmax}[arguments.step](arguments.jobs)
    except (StudyError, BenchError, OSError, ValueError) as error:
        print(f"{PROGRAM} {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
