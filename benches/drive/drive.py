#!/usr/bin/env python3
"""Drive bench: our cells beside the kit's, extracted and schematic, at tt (`make drive`)."""

import argparse
import concurrent.futures
import datetime
import filecmp
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import crosscheck as second
import report
from spice import (
    CORNER, DELAY_LEVEL, FATAL, IDLE_FRACTION, MAX_STEP_PS, PROGRAM, STEP_PS, TIMEOUT_S, BenchError, ngspice_version,
    port_nodes, run_commit, run_ngspice, spice_folder, subckt)

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
CELL_LIST = BENCH / "cells.toml"
BUILD = ROOT / "build" / "drive"
RUNS = BUILD / "runs"
EXTRACTED = ROOT / "build" / "extracted"
OUR_CONFIG = Path("signoff/widedrive.toml")
KIT_CONFIG = BUILD / "drive_kit.toml"
FIGURES = BUILD / "figures.tsv"
CROSSCHECK = BUILD / "crosscheck.tsv"
REPORT = ROOT / "reports" / "drive.md"
REPORT_TABLE = ROOT / "reports" / "drive.tsv"
BEFORE_TABLE = ROOT / "reports" / "drive_before.tsv"

# our views: the committed ones, which `make fresh` must rebuild unchanged
OUR_SCHEMATIC = "views/cdl/{cell}.cdl"
OUR_LEF = "views/lef/{cell}.lef"
BUILT_VIEWS = "build/{view}"

KIT = "sky130A"
MODELS = "libs.tech/combined/sky130.lib.spice"
LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SCHEMATIC = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

SIDES = ("ours", "kit")
KINDS = ("extracted", "schematic")
EDGES = ("inrise", "infall")
QUANTITIES = ("delay", "slew", "qin", "qramp", "qdd", "idd", "yend")
LEAD_NS = 1.0

# An edge's window is ten of the kit's slowest transitions at the middle input transition, plus
# the ramp, in whole ns. At its end the output must be within 0.1% of Vdd of its rail.
SETTLE_FACTOR = 10
SETTLED = 1e-3


# cell list

@dataclass(frozen=True)
class Pair:
    cell: str
    kit: str
    input: str
    output: str
    inverting: bool
    load_scale: float = 1.0


PAIR_KEYS = {"cell": str, "kit": str, "input": str, "output": str, "inverting": bool}
PAIR_OPTIONAL = {"load_scale": float}


def read_cell_list(path=CELL_LIST):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the cell list ({error})")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: unreadable cell list ({error})")

    extra = sorted(set(data) - {"pair"})
    if extra:
        raise BenchError(f"{path}: unknown key {extra[0]}; the cell list holds [[pair]] entries only")
    entries = data.get("pair")
    if not isinstance(entries, list) or not entries:
        raise BenchError(f"{path}: no [[pair]] entry")

    pairs = []
    for number, entry in enumerate(entries, start=1):
        where = f"{path}: pair {number}"
        unknown = sorted(set(entry) - set(PAIR_KEYS) - set(PAIR_OPTIONAL))
        if unknown:
            raise BenchError(f"{where}: unknown key {unknown[0]}")
        for key, kind in PAIR_KEYS.items():
            if key not in entry:
                raise BenchError(f"{where}: missing key {key}")
            if not isinstance(entry[key], kind) or (kind is str and not entry[key].strip()):
                raise BenchError(f"{where}: {key} must be a {'non-empty string' if kind is str else 'boolean'}")
        scale = entry.get("load_scale", 1.0)
        if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not math.isfinite(scale) or scale < 1:
            raise BenchError(f"{where}: load_scale must be a number of at least 1")
        pairs.append(Pair(**dict(entry, load_scale=float(scale))))

    # A kit cell may stand beside two of ours (the D16 beside our D16 and D24), but no cell
    # of ours is listed twice or named as a kit cell.
    ours = [pair.cell for pair in pairs]
    repeated = sorted({name for name in ours if ours.count(name) > 1} | (set(ours) & {pair.kit for pair in pairs}))
    if repeated:
        raise BenchError(f"{path}: cell {repeated[0]} is listed twice")
    return pairs


# kit Liberty

@dataclass
class KitTables:
    cell: str
    transitions_ns: list
    loads_pf: list
    slowest_ns: float
    slew_low: float
    slew_high: float
    vdd: float
    temperature: float

    @property
    def transition_ns(self):
        return self.transitions_ns[len(self.transitions_ns) // 2]


_LIBERTY_TEXT = {}


def liberty_text(path):
    path = Path(path)
    if path not in _LIBERTY_TEXT:
        try:
            _LIBERTY_TEXT[path] = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise BenchError(f"{path}: cannot read the Liberty ({error})")
    return _LIBERTY_TEXT[path]


def group_end(text, opening, path, what):
    depth = 0
    for brace in re.finditer(r"[{}]", text[opening:]):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return opening + brace.start()
    raise BenchError(f"{path}: {what} is never closed")


def find_group(text, kind, name, path, what):
    pattern = rf"\b{kind}\s*\(\s*{name}\s*\)\s*\{{"
    match = re.search(pattern, text)
    if not match:
        return None
    end = group_end(text, match.end() - 1, path, what)
    return text[match.end():end]


def header_value(header, key, path):
    match = re.search(rf"^\s*{key}\s*:\s*\"?([^\";]*?)\"?\s*;", header, re.MULTILINE)
    if not match:
        raise BenchError(f"{path}: the library header has no {key}")
    return match.group(1).strip()


def header_number(header, key, path):
    value = header_value(header, key, path)
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"{path}: {key} is not a number ({value!r})")


def number_list(text, path, what):
    try:
        values = [float(field) for field in text.replace("\\", " ").split(",")]
    except ValueError:
        raise BenchError(f"{path}: unreadable numbers in {what}")
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: unreadable numbers in {what}")
    return values


def table_index(body, index, path, what):
    match = re.search(rf"\b{index}\s*\(\s*\"([^\"]*)\"\s*\)", body)
    if not match:
        raise BenchError(f"{path}: {what} has no inline {index}")
    return number_list(match.group(1), path, f"{index} of {what}")


def table_values(body, path, what):
    match = re.search(r"\bvalues\s*\(((?:[^()])*)\)", body)
    if not match:
        raise BenchError(f"{path}: {what} has no values")
    return [number_list(row, path, f"values of {what}") for row in re.findall(r"\"([^\"]*)\"", match.group(1))]


TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
LOAD_UNITS = {"pf": 1.0, "ff": 0.001}


def kit_tables(path, cell):
    text = liberty_text(path)
    first_cell = re.search(r"\bcell\s*\(", text)
    if not first_cell:
        raise BenchError(f"{path}: no cell groups; is this a Liberty file?")
    header = text[:first_cell.start()]

    time_scale = TIME_UNITS.get(header_value(header, "time_unit", path).lower())
    load_unit = re.search(r"\bcapacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", header)
    if time_scale is None:
        raise BenchError(f"{path}: unknown time_unit {header_value(header, 'time_unit', path)!r}")
    if not load_unit or load_unit.group(2).lower() not in LOAD_UNITS:
        raise BenchError(f"{path}: no capacitive_load_unit in pF or fF")
    load_scale = float(load_unit.group(1)) * LOAD_UNITS[load_unit.group(2).lower()]

    # The input ramp is the table's transition stretched from these thresholds to the rails.
    thresholds = []
    for bound in ("lower", "upper"):
        rise = header_number(header, f"slew_{bound}_threshold_pct_rise", path)
        fall = header_number(header, f"slew_{bound}_threshold_pct_fall", path)
        if rise != fall:
            raise BenchError(f"{path}: slew_{bound} thresholds differ for rise and fall ({rise}, {fall})")
        thresholds.append(rise / 100)
    derate = re.search(r"^\s*slew_derate_from_library\s*:\s*([^;]*);", header, re.MULTILINE)
    if derate and float(derate.group(1)) != 1.0:
        raise BenchError(f"{path}: slew_derate_from_library is {derate.group(1).strip()}, "
                         "and the bench reads transitions as stated")

    body = find_group(text, "cell", f"\"?{re.escape(cell)}\"?", path, f"cell {cell}")
    if body is None:
        raise BenchError(f"cell {cell} is not in the Liberty {path}")

    tables = {}
    for kind in ("cell_rise", "rise_transition", "fall_transition"):
        table = find_group(body, kind, r"[^)]*", path, f"{kind} of {cell}")
        if table is None:
            raise BenchError(f"{path}: cell {cell} has no {kind} table")
        tables[kind] = table

    what = f"the first cell_rise table of {cell}"
    transitions = [value * time_scale for value in table_index(tables["cell_rise"], "index_1", path, what)]
    loads = [value * load_scale for value in table_index(tables["cell_rise"], "index_2", path, what)]
    if len(transitions) % 2 == 0:
        raise BenchError(f"{path}: index_1 of {what} has {len(transitions)} points and so no middle point")
    if any(value <= 0 for value in transitions + loads):
        raise BenchError(f"{path}: {what} has an index point that is not positive")

    # The slowest transition at the middle input transition sets the length of the edge windows.
    middle = len(transitions) // 2
    slowest = 0.0
    for kind in ("rise_transition", "fall_transition"):
        rows = table_values(tables[kind], path, f"{kind} of {cell}")
        if len(rows) != len(transitions) or any(len(row) != len(loads) for row in rows):
            raise BenchError(f"{path}: the {kind} table of {cell} is not {len(transitions)} by {len(loads)}")
        slowest = max(slowest, max(rows[middle]) * time_scale)

    return KitTables(
        cell=cell, transitions_ns=transitions, loads_pf=loads, slowest_ns=slowest,
        slew_low=thresholds[0], slew_high=thresholds[1],
        vdd=header_number(header, "nom_voltage", path),
        temperature=header_number(header, "nom_temperature", path))


# stimulus

@dataclass
class Stimulus:
    models: Path
    vdd: float
    temperature: float
    transition_ns: float
    ramp_ns: float
    lead_ns: float
    window_ns: float
    slew_low: float
    slew_high: float
    loads_pf: list

    @property
    def stop_ns(self):
        return self.lead_ns + 2 * self.window_ns

    def window(self, edge):
        start = self.lead_ns + EDGES.index(edge) * self.window_ns
        return start, start + self.window_ns


def stimulus_for(tables, models, load_scale=1.0):
    """The stimulus on the kit cell's loads, each times load_scale. A D24 cell at 1.5 times the D16's loads
    has about the D16's transitions there, so the windows stay the kit cell's."""
    ramp = tables.transition_ns / (tables.slew_high - tables.slew_low)
    window = math.ceil(SETTLE_FACTOR * tables.slowest_ns + ramp)
    return Stimulus(
        models=models, vdd=tables.vdd, temperature=tables.temperature,
        transition_ns=tables.transition_ns, ramp_ns=ramp, lead_ns=LEAD_NS, window_ns=float(window),
        slew_low=tables.slew_low, slew_high=tables.slew_high,
        loads_pf=[load * load_scale for load in tables.loads_pf])


def pair_stimuli(pair, tables, models):
    """The stimulus of each side of a pair: ours at load_scale times the kit cell's loads."""
    return {"ours": stimulus_for(tables, models, pair.load_scale), "kit": stimulus_for(tables, models)}


# netlists

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise BenchError(f"{path}: no such kit folder")
    return path


def netlist_source(pair, side, kind, kit):
    cell = pair.cell if side == "ours" else pair.kit
    if kind == "extracted":
        return EXTRACTED / f"{cell}.spice"
    if side == "ours":
        return ROOT / OUR_SCHEMATIC.format(cell=cell)
    return kit / KIT_SCHEMATIC


# bench deck

def measure_name(quantity, edge, index):
    return f"{quantity}_{edge}_{index}"


def output_rises(edge, inverting):
    return (edge == "inrise") != inverting


def bench_deck(cell, kind, ports, pair, stimulus, writer=f"{PROGRAM} simulate"):
    vdd = stimulus.vdd
    where = f"{cell}, {kind} netlist"
    lines = [
        f"* written by {writer}: {cell}, {kind} netlist, {len(stimulus.loads_pf)} loads, "
        f"{CORNER} {stimulus.temperature:g} C {vdd:g} V",
        f".lib \"{stimulus.models}\" {CORNER}",
        ".include \"netlist.spice\"",
        f".temp {stimulus.temperature:g}",
        ".options num_threads=1",
    ]

    rise_start, fall_start = (stimulus.window(edge)[0] for edge in EDGES)
    ramp = stimulus.ramp_ns
    wave = (f"pwl(0 0 {rise_start:.6f}n 0 {rise_start + ramp:.6f}n {vdd:g} "
            f"{fall_start:.6f}n {vdd:g} {fall_start + ramp:.6f}n 0)")
    for index, load in enumerate(stimulus.loads_pf):
        nodes = port_nodes(ports, pair, f"in{index}", f"out{index}", f"supply{index}", where)
        lines += [
            "",
            f"* load {index}: {load:g} pF",
            f"vin{index} in{index} 0 {wave}",
            f"vdd{index} supply{index} 0 {vdd:g}",
            f"x{index} {' '.join(nodes)} {cell}",
            f"cload{index} out{index} 0 {load:g}p",
        ]

    lines += ["", ".control", "set num_threads=1",
              f"tran {STEP_PS}p {stimulus.stop_ns:.6f}n 0 {MAX_STEP_PS}p"]
    middle = DELAY_LEVEL * vdd
    low, high = stimulus.slew_low * vdd, stimulus.slew_high * vdd
    for index in range(len(stimulus.loads_pf)):
        for edge in EDGES:
            start, stop = stimulus.window(edge)
            idle = stop - IDLE_FRACTION * stimulus.window_ns
            into = "rise" if edge == "inrise" else "fall"
            out = "rise" if output_rises(edge, pair.inverting) else "fall"
            first, second = (low, high) if out == "rise" else (high, low)
            name = {quantity: measure_name(quantity, edge, index) for quantity in QUANTITIES}
            lines += [
                f"meas tran {name['delay']} trig v(in{index}) val={middle:g} {into}=1 td={start:.6f}n "
                f"targ v(out{index}) val={middle:g} {out}=1 td={start:.6f}n",
                f"meas tran {name['slew']} trig v(out{index}) val={first:g} {out}=1 td={start:.6f}n "
                f"targ v(out{index}) val={second:g} {out}=1 td={start:.6f}n",
                f"meas tran {name['qin']} integ i(vin{index}) from={start:.6f}n to={stop:.6f}n",
                f"meas tran {name['qramp']} integ i(vin{index}) from={start:.6f}n to={start + ramp:.6f}n",
                f"meas tran {name['qdd']} integ i(vdd{index}) from={start:.6f}n to={stop:.6f}n",
                f"meas tran {name['idd']} avg i(vdd{index}) from={idle:.6f}n to={stop:.6f}n",
                f"meas tran {name['yend']} find v(out{index}) at={stop:.6f}n",
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ngspice output

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
LEADING_NAME = re.compile(r"\s*([A-Za-z_]\w*)")
VALUE_LINE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+(?:targ|trig|from|to|at)=\s*{NUMBER})*)\s*")
MEASURE_NAME = re.compile(rf"({'|'.join(QUANTITIES)})_({'|'.join(EDGES)})_(\d+)")
FAILED = re.compile(r"error:\s*measure\s+(\S+)|\bmeas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!", re.IGNORECASE)


def read_measurements(text, cell, kind, loads_pf):
    """Values of every bench measurement, by load index and then quantity_edge; anything amiss stops."""
    where = f"{cell}, {kind} netlist"
    expected = {}
    for index, load in enumerate(loads_pf):
        for quantity in QUANTITIES:
            for edge in EDGES:
                expected[measure_name(quantity, edge, index)] = (index, f"{quantity}_{edge}")

    def at_load(name):
        if name in expected:
            return f"{where}, load {loads_pf[expected[name][0]]:g} pF"
        return where

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        failed = FAILED.search(line)
        if failed:
            name = (failed.group(1) or failed.group(2)).lower()
            raise BenchError(f"{at_load(name)}: ngspice reports measurement {name} as failed "
                             f"(output line {number}: {line.strip()})")
        leading = LEADING_NAME.match(line)
        name = leading.group(1).lower() if leading else None
        if name in expected:
            value = VALUE_LINE.fullmatch(line)
            if not value or value.group(1).lower() != name:
                raise BenchError(f"{at_load(name)}: garbled value of measurement {name} "
                                 f"(output line {number}: {line.strip()})")
            if name in found:
                raise BenchError(f"{at_load(name)}: measurement {name} is printed twice (output line {number})")
            found[name] = float(value.group(2))
            continue
        if name and MEASURE_NAME.fullmatch(name):
            raise BenchError(f"{where}: output line {number} holds a measurement {name} that the deck does not make")
        if FATAL.search(line):
            raise BenchError(f"{where}: ngspice error on output line {number}: {line.strip()}")

    values = [{} for _ in loads_pf]
    for name, (index, key) in expected.items():
        if name not in found:
            raise BenchError(f"{at_load(name)}: ngspice printed no value for measurement {name}")
        values[index][key] = found[name]
    return values


def instance_figures(values, load_pf, stimulus, inverting, where):
    """Bench figures of one instance in ps, fF and fJ from its measurements in SI units."""
    vdd = stimulus.vdd
    window = stimulus.window_ns * 1e-9
    figures = {}
    for edge in EDGES:
        rises = output_rises(edge, inverting)
        output = "rise" if rises else "fall"
        delay, slew = values[f"delay_{edge}"], values[f"slew_{edge}"]
        for quantity, value in (("delay", delay), ("transition", slew)):
            if not 0 < value < window:
                raise BenchError(f"{where}: the {output} {quantity} {value:g} s is outside its {window:g} s window")
        rail = vdd if rises else 0.0
        if abs(values[f"yend_{edge}"] - rail) > SETTLED * vdd:
            raise BenchError(f"{where}: the output is at {values[f'yend_{edge}']:g} V, not settled to {rail:g} V "
                             f"at the end of the {output} window; the window is too short")

        supply = -vdd * values[f"qdd_{edge}"]
        leakage = -vdd * values[f"idd_{edge}"] * window
        load_energy = load_pf * 1e-12 * vdd ** 2 if rises else 0.0
        # ngspice counts a source's current into its positive node, so the charge that lifts A is negative.
        sign = -1 if edge == "inrise" else 1
        charge, ramp_charge = sign * values[f"qin_{edge}"], sign * values[f"qramp_{edge}"]
        if not ramp_charge > 0:
            raise BenchError(f"{where}: the input takes a charge of {ramp_charge:g} C over its {edge[2:]} ramp")

        figures["tplh_ps" if rises else "tphl_ps"] = delay * 1e12
        figures[f"{output}_ps"] = slew * 1e12
        figures[f"energy_{output}_fj"] = (supply - leakage - load_energy) * 1e15
        into = "rise" if edge == "inrise" else "fall"
        figures[f"cin_{into}_ff"] = charge / vdd * 1e15
        figures[f"cin_ramp_{into}_ff"] = ramp_charge / vdd * 1e15
    return figures


# runs

@dataclass
class Job:
    pair: Pair
    side: str
    kind: str
    source: Path
    stimulus: Stimulus

    @property
    def cell(self):
        return self.pair.cell if self.side == "ours" else self.pair.kit


def simulate_job(job):
    where = f"{job.cell}, {job.kind} netlist"
    ports, text = subckt(job.source, job.cell)
    folder = spice_folder(RUNS / f"{job.pair.cell}.{job.side}.{job.kind}")
    (folder / "netlist.spice").write_text(f"* {job.cell} from {job.source}\n" + text)
    (folder / "bench.sp").write_text(bench_deck(job.cell, job.kind, ports, job.pair, job.stimulus))
    output, _ = run_ngspice(folder, "bench.sp", where)
    values = read_measurements(output, job.cell, job.kind, job.stimulus.loads_pf)
    rows = []
    for index, load in enumerate(job.stimulus.loads_pf):
        figures = instance_figures(values[index], load, job.stimulus, job.pair.inverting, f"{where}, load {load:g} pF")
        rows.append(dict(figures, load_pf=load))
    return rows


def run_parallel(jobs, work):
    workers = max(1, min(os.cpu_count() or 1, len(jobs)))
    failures = []
    results = [None] * len(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(work, job): number for number, job in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            number = futures[future]
            try:
                results[number] = future.result()
            except BenchError as error:
                failures.append((number, str(error)))
    if failures:
        raise BenchError("\n".join(message for number, message in sorted(failures)))
    return results


# run identity

def run_identity(outputs=(REPORT, REPORT_TABLE)):
    """Commit, date, ngspice version and cores of a run; changes to its own outputs do not count."""
    commit = run_commit(ROOT, outputs)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"commit {commit}, {date}, {ngspice_version(ROOT)}, {os.cpu_count()} cores"


# areas and views

def lef_size(path, cell):
    """Width and height of MACRO cell's SIZE, in um."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the LEF ({error})")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not macro:
        raise BenchError(f"{path}: no MACRO {cell}")
    size = re.search(rf"^\s*SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise BenchError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def lef_area(path, cell):
    width, height = lef_size(path, cell)
    return width * height


def check_built_views(pair):
    for view in (OUR_SCHEMATIC, OUR_LEF):
        committed = ROOT / view.format(cell=pair.cell)
        built = ROOT / BUILT_VIEWS.format(view=view.format(cell=pair.cell))
        if not built.is_file():
            raise BenchError(f"{built} does not exist; run `make fresh` first")
        if not committed.is_file() or not filecmp.cmp(committed, built, shallow=False):
            raise BenchError(f"{committed} differs from {built}, which `make fresh` wrote; "
                             "the bench simulates the committed views")


# steps

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def kit_config_text(pairs, cell_list):
    lines = [f"# written by {PROGRAM} extract from {cell_list}; do not edit",
             "kind = \"cells\"", "kit = \"sky130\"", "", "[library]", "cells = []", "parasitics = \"rc\""]
    for kit in dict.fromkeys(pair.kit for pair in pairs):
        lines += ["", "[[cell]]", f"name = \"{kit}\"", "parasitics = \"rc\""]
    return "\n".join(lines) + "\n"


def extract(cell_list):
    pairs = read_cell_list(cell_list)
    BUILD.mkdir(parents=True, exist_ok=True)
    KIT_CONFIG.write_text(kit_config_text(pairs, shown(cell_list)))

    # A netlist left by an earlier run must not pass for this one, so each must be newer than the start.
    start = time.time() - 1
    for config, cells in ((OUR_CONFIG, [pair.cell for pair in pairs]),
                          (KIT_CONFIG.relative_to(ROOT), list(dict.fromkeys(pair.kit for pair in pairs)))):
        command = ["signoff", "extract", str(config), *cells]
        print(" ".join(command), flush=True)
        try:
            completed = subprocess.run(command, cwd=ROOT, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise BenchError("signoff is not on PATH")
        except subprocess.TimeoutExpired:
            raise BenchError(f"{' '.join(command)} did not finish within {TIMEOUT_S} s")
        if completed.returncode != 0:
            raise BenchError(f"{' '.join(command)} failed with exit code {completed.returncode}")
        for cell in cells:
            netlist = EXTRACTED / f"{cell}.spice"
            if not netlist.is_file() or netlist.stat().st_mtime < start:
                raise BenchError(f"{' '.join(command)} did not write {netlist}")


def simulate(cell_list):
    pairs = read_cell_list(cell_list)
    kit = kit_root()
    models = kit / MODELS
    if not models.is_file():
        raise BenchError(f"{models}: no such model file")
    run = run_identity()

    jobs = []
    areas = {}
    for pair in pairs:
        check_built_views(pair)
        stimuli = pair_stimuli(pair, kit_tables(kit / LIBERTY, pair.kit), models)
        areas[pair.cell] = lef_area(ROOT / OUR_LEF.format(cell=pair.cell), pair.cell)
        areas[pair.kit] = lef_area(kit / KIT_LEF, pair.kit)
        for side in SIDES:
            for kind in KINDS:
                jobs.append(Job(pair, side, kind, netlist_source(pair, side, kind, kit), stimuli[side]))

    print(f"simulating {len(jobs)} decks under {RUNS.relative_to(ROOT)}", flush=True)
    results = run_parallel(jobs, simulate_job)
    rows = []
    for job, figures in zip(jobs, results):
        for figure in figures:
            rows.append(dict(
                figure, pair=job.pair.cell, side=job.side, cell=job.cell, netlist=job.kind,
                transition_ps=job.stimulus.transition_ns * 1e3, area_um2=areas[job.cell]))
    report.write_table(FIGURES, report.Table(f"{PROGRAM} simulate", run, rows))
    print(f"wrote {FIGURES.relative_to(ROOT)}")


def crosscheck(cell_list):
    pairs = read_cell_list(cell_list)
    kit = kit_root()
    pair = pairs[0]
    stimulus = stimulus_for(kit_tables(kit / LIBERTY, pair.kit), kit / MODELS)
    bench = report.read_table(FIGURES)
    result = second.run(pair, stimulus, bench, EXTRACTED / f"{pair.cell}.spice", RUNS / "crosscheck")
    report.write_crosscheck(CROSSCHECK, f"{PROGRAM} crosscheck", bench.run, result)
    print(report.crosscheck_text(result))
    if not all(row["agrees"] for row in result["rows"]):
        raise BenchError("the bench's figures disagree with the waveforms; see the table above")
    print(f"wrote {CROSSCHECK.relative_to(ROOT)}")


def load_scales(pairs):
    return {pair.cell: pair.load_scale for pair in pairs if pair.load_scale != 1}


def conditions(pairs, kit):
    stimuli = {pair.cell: stimulus_for(kit_tables(kit / LIBERTY, pair.kit), kit / MODELS) for pair in pairs}
    first = next(iter(stimuli.values()))
    windows = {stimulus.window_ns for stimulus in stimuli.values()}
    if len(windows) == 1:
        text = f"{first.window_ns:g} ns"
    else:
        text = ", ".join(f"{stimulus.window_ns:g} ns for {cell}" for cell, stimulus in stimuli.items())
    return stimuli, {
        "corner": CORNER, "vdd": first.vdd, "temperature": first.temperature,
        "slew_low": first.slew_low, "slew_high": first.slew_high, "windows": text}


def render(cell_list):
    current = report.read_table(FIGURES)
    pairs = read_cell_list(cell_list)
    stimuli, settings = conditions(pairs, kit_root())
    current.scales = load_scales(pairs)
    for pair in current.pairs():
        if pair not in stimuli:
            raise BenchError(f"{FIGURES} holds {pair}, which {cell_list} does not list")
        transition = current.side(pair, "ours", "extracted")[0]["transition_ps"]
        if not math.isclose(transition, stimuli[pair].transition_ns * 1e3, rel_tol=1e-6):
            raise BenchError(f"{FIGURES} was run at {transition:g} ps for {pair}, and the Liberty now gives "
                             f"{stimuli[pair].transition_ns * 1e3:g} ps; simulate again")
    check = report.read_crosscheck(CROSSCHECK)
    if check["run"] != current.run:
        raise BenchError(f"{CROSSCHECK} is of another run than {FIGURES}; run the cross-check again")
    if not all(row["agrees"] for row in check["rows"]):
        raise BenchError(f"{CROSSCHECK} holds a disagreement; the report is not written")
    before = report.read_table(BEFORE_TABLE) if BEFORE_TABLE.exists() else None
    if before:
        before.scales = current.scales

    REPORT_TABLE.write_text(FIGURES.read_text())
    REPORT.write_text(report.markdown(current, check, before, f"{PROGRAM} report", settings))
    print(f"wrote {REPORT.relative_to(ROOT)} and {REPORT_TABLE.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="drive bench of our cells beside the kit's")
    parser.add_argument("step", choices=["extract", "simulate", "crosscheck", "report"])
    parser.add_argument("--cells", type=Path, default=CELL_LIST, help="the cell list (default %(default)s)")
    arguments = parser.parse_args(argv)
    steps = {"extract": extract, "simulate": simulate, "crosscheck": crosscheck, "report": render}
    try:
        steps[arguments.step](arguments.cells)
    except (BenchError, report.TableError) as error:
        print(f"{PROGRAM} {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
