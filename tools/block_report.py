#!/usr/bin/env python3
"""Writes reports/block.md: the routed register bank with our cells beside the one with the kit's."""

import argparse
import bisect
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "block"))

import liberty  # noqa: E402
from make_regbank import KIT  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PROGRAM = "block_report"
STA_SCRIPT = ROOT / "block" / "sta.tcl"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
BLOCKS = ("ours", "kit")
TITLES = {"ours": "our cells", "kit": "the kit's cells"}
COLUMNS = {"ours": "ours", "kit": "kit's"}
STA_TIMEOUT = 600
INFINITE = 1e29
EDGES = ("rise", "fall")
TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
TABLE_AXES = ("input_net_transition", "total_output_net_capacitance")

# Each clock arc must be within this fraction of OpenSTA's delay. The look-up at the printed
# figures agrees to 0.001%, and cell_rise and cell_fall of the kit's leaf clkinv_16 lie only
# 0.23% apart at its point at tt, so a swapped edge must still fail there.
LATENCY_TOLERANCE = 0.0005

SUMMARY = {
    "corner": str,
    "setup_slack_ns": float,
    "setup_tns_ns": float,
    "hold_slack_ns": float,
    "hold_tns_ns": float,
    "clock_pins": int,
    "clock_latency_min_ns": float,
    "clock_latency_min_pin": str,
    "clock_latency_max_ns": float,
    "clock_latency_max_pin": str,
    "clock_skew_ns": float,
    "instances": int,
}

REPORT_METRICS = {
    "finish__design__instance__count__stdcell": "cells",
    "finish__design__core__area": "core area",
    "finish__design__instance__utilization": "utilisation",
}
ROUTE_METRICS = {"detailedroute__route__wirelength": "routed wirelength"}


class ReportError(Exception):
    pass


class Load:
    def __init__(self, instance, cell, pin, load, limit):
        self.instance = instance
        self.cell = cell
        self.pin = pin
        self.load = load
        self.limit = limit

    @property
    def ratio(self):
        return self.load / self.limit

    def met(self):
        return self.load <= self.limit


class Wire:
    def __init__(self, start, end, delay):
        self.start = start
        self.end = end
        self.delay = delay


class Arc:
    def __init__(self, instance, cell, input_pin, output_pin, transition, load, effective, delay, edge):
        self.instance = instance
        self.cell = cell
        self.input_pin = input_pin
        self.output_pin = output_pin
        self.transition = transition
        self.load = load
        self.effective = effective
        self.delay = delay
        self.edge = edge


class ClockPath:
    def __init__(self, port, edge, source_latency, steps):
        self.port = port
        self.edge = edge
        self.source_latency = source_latency
        self.steps = steps

    @property
    def arcs(self):
        return [step for step in self.steps if isinstance(step, Arc)]

    @property
    def wires(self):
        return [step for step in self.steps if isinstance(step, Wire)]


class Timing:
    def __init__(self, corner, figures, loads, clock_path):
        self.corner = corner
        self.figures = figures
        self.loads = loads
        self.clock_path = clock_path


class ArcCheck:
    """One clock arc against its Liberty table, with the wrong edge and a doubled load beside it."""

    def __init__(self, arc, table, outside, liberty_delay, other_edge, doubled_load, total_load):
        self.arc = arc
        self.table = table
        self.outside = outside
        self.liberty_delay = liberty_delay
        self.other_edge = other_edge
        self.doubled_load = doubled_load
        self.total_load = total_load

    @property
    def difference(self):
        return (self.liberty_delay - self.arc.delay) / self.arc.delay

    def met(self):
        return within_tolerance(self.liberty_delay, self.arc.delay)


class LatencyCheck:
    def __init__(self, block, corner, latency, source_latency, wires, arcs):
        self.block = block
        self.corner = corner
        self.latency = latency
        self.source_latency = source_latency
        self.wires = wires
        self.arcs = arcs

    @property
    def timer(self):
        return self.latency - self.source_latency - self.wires

    @property
    def recomputed(self):
        return sum(check.liberty_delay for check in self.arcs)


class Block:
    def __init__(self, name, flow, counts, timings, libraries=None):
        self.name = name
        self.flow = flow
        self.counts = counts
        self.timings = timings
        self.libraries = libraries


# figures

def number(text, what, source, kind=float):
    try:
        value = kind(text)
    except (TypeError, ValueError):
        raise ReportError(f"{source}: {what} is {text!r}, not a number")
    if not math.isfinite(value) or abs(value) >= INFINITE:
        raise ReportError(f"{source}: {what} is {text!r}, not a finite figure")
    return value


def read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read the {what} ({error})")


# output of block/sta.tcl

def parse_clock_step(fields, where, line):
    key = fields[0]
    if key == "clock_wire":
        if len(fields) != 4:
            raise ReportError(f"{where}: expected from pin, to pin and delay, got {line!r}")
        delay = number(fields[3], f"the wire delay to {fields[2]}", where)
        if delay < 0:
            raise ReportError(f"{where}: the wire delay to {fields[2]} is {delay:g} ns, below zero")
        return Wire(fields[1], fields[2], delay)
    if len(fields) != 10:
        raise ReportError(f"{where}: expected instance, cell, from pin, to pin, input transition, total and "
                          f"effective load, delay and output edge, got {line!r}")
    instance, cell, input_pin, output_pin = fields[1:5]
    transition, load, effective, delay = (number(text, f"the {what} of {instance}", where) for text, what in
                                          zip(fields[5:9], ("input transition", "total load", "effective load", "delay")))
    edge = fields[9]
    if edge not in EDGES:
        raise ReportError(f"{where}: the output edge of {instance} is {edge!r}, not rise or fall")
    if transition < 0 or load <= 0 or effective <= 0 or delay <= 0:
        raise ReportError(f"{where}: transition {transition:g} ns, load {load:g} pF, effective load {effective:g} pF "
                          f"or delay {delay:g} ns of {instance} is out of range")
    if effective > load + 2e-6:
        raise ReportError(f"{where}: the effective load of {instance}, {effective:g} pF, is above its total load "
                          f"of {load:g} pF")
    return Arc(instance, cell, input_pin, output_pin, transition, load, effective, delay, edge)


def check_clock_path(figures, clock_source, steps, loads, source):
    """The path must run from the clock port through alternate wires and arcs to the latest clock pin."""
    if clock_source is None:
        raise ReportError(f"{source}: no clock_source line")
    port, edge, source_latency = clock_source
    arcs = [step for step in steps if isinstance(step, Arc)]
    if not arcs:
        raise ReportError(f"{source}: the clock path has no cell arc")
    previous = port
    for index, step in enumerate(steps):
        if isinstance(step, Wire) != (index % 2 == 0):
            raise ReportError(f"{source}: clock path step {index + 1} is a "
                              f"{'wire' if isinstance(step, Wire) else 'cell arc'} where the other kind belongs")
        if isinstance(step, Wire):
            if step.start != previous:
                raise ReportError(f"{source}: the clock wire to {step.end} starts at {step.start}, "
                                  f"but the path is at {previous}")
            previous = step.end
        else:
            if previous != f"{step.instance}/{step.input_pin}":
                raise ReportError(f"{source}: the clock arc of {step.instance} starts at {step.input_pin}, "
                                  f"but the path is at {previous}")
            previous = f"{step.instance}/{step.output_pin}"
            driven = [load for load in loads if load.instance == step.instance]
            if len(driven) != 1 or driven[0].pin != step.output_pin:
                raise ReportError(f"{source}: no load line of {step.instance}/{step.output_pin} on the clock path")
            # The load line is the larger of the rise and fall loads, and the path gives its own edge's.
            if step.load > driven[0].load + 2e-6:
                raise ReportError(f"{source}: the clock path loads {step.instance} with {step.load:g} pF, above "
                                  f"its load line of {driven[0].load:g} pF")
    if not steps or isinstance(steps[-1], Arc) or previous != figures["clock_latency_max_pin"]:
        raise ReportError(f"{source}: the clock path ends at {previous}, not at {figures['clock_latency_max_pin']}")
    total = source_latency + sum(step.delay for step in steps)
    if abs(total - figures["clock_latency_max_ns"]) > 1e-6 * (len(steps) + 1):
        raise ReportError(f"{source}: the clock path adds up to {total:.6f} ns, not to the latency of "
                          f"{figures['clock_latency_max_ns']:.6f} ns")
    return ClockPath(port, edge, source_latency, steps)


def parse_sta(text, source, corner):
    figures = {}
    loads = []
    clock_source = None
    steps = []
    ended = False
    for line_number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{line_number}"
        if not line.strip() or line.startswith("#"):
            continue
        if ended:
            raise ReportError(f"{where}: a line after the end line")
        fields = line.split()
        key = fields[0]
        if key == "end" and len(fields) == 1:
            ended = True
        elif key == "load":
            if len(fields) != 6:
                raise ReportError(f"{where}: expected instance, cell, pin, load and max_capacitance, got {line!r}")
            instance, cell, pin = fields[1:4]
            load = number(fields[4], f"the load of {instance}", where)
            limit = number(fields[5], f"the max_capacitance of {instance}", where)
            if load < 0 or limit <= 0:
                raise ReportError(f"{where}: load {load:g} pF or max_capacitance {limit:g} pF of {instance} is out of range")
            if any(other.instance == instance for other in loads):
                raise ReportError(f"{where}: {instance} is listed twice")
            loads.append(Load(instance, cell, pin, load, limit))
        elif key == "clock_source":
            if len(fields) != 4:
                raise ReportError(f"{where}: expected clock port, edge and source latency, got {line!r}")
            if clock_source is not None or steps:
                raise ReportError(f"{where}: a second clock_source line or one after the clock path")
            if fields[2] not in EDGES:
                raise ReportError(f"{where}: the clock edge is {fields[2]!r}, not rise or fall")
            clock_source = (fields[1], fields[2], number(fields[3], "the clock source latency", where))
        elif key in ("clock_wire", "clock_arc"):
            if clock_source is None:
                raise ReportError(f"{where}: a clock path step before the clock_source line")
            steps.append(parse_clock_step(fields, where, line))
        elif key in SUMMARY:
            if len(fields) != 2:
                raise ReportError(f"{where}: expected one value for {key}, got {line!r}")
            if key in figures:
                raise ReportError(f"{where}: {key} is given twice")
            kind = SUMMARY[key]
            figures[key] = fields[1] if kind is str else number(fields[1], key, where, kind)
        else:
            raise ReportError(f"{where}: unparsed line {line!r}")

    if not ended:
        raise ReportError(f"{source}: no end line, so the file is cut short")
    missing = [key for key in SUMMARY if key not in figures]
    if missing:
        raise ReportError(f"{source}: no {', '.join(missing)}")
    if figures["corner"] != corner:
        raise ReportError(f"{source}: corner {figures['corner']}, expected {corner}")
    if figures["clock_pins"] <= 0:
        raise ReportError(f"{source}: no clock pin")
    if figures["instances"] != len(loads) or not loads:
        raise ReportError(f"{source}: {len(loads)} load lines for {figures['instances']} instances")
    earliest, latest = figures["clock_latency_min_ns"], figures["clock_latency_max_ns"]
    if earliest > latest or abs(latest - earliest - figures["clock_skew_ns"]) > 2e-6:
        raise ReportError(f"{source}: clock latency {earliest:g} to {latest:g} ns does not give the skew "
                          f"{figures['clock_skew_ns']:g} ns")
    clock_path = check_clock_path(figures, clock_source, steps, loads, source)
    return Timing(corner, figures, loads, clock_path)


# the flow's own figures

def parse_metrics(text, source, wanted):
    # The flow's metrics can give a key twice (finish__design__instance__count, with and
    # without fill), so every pair is kept and a key that is used must have one value.
    pairs = []

    def keep(items):
        pairs.extend(items)
        return dict(items)

    try:
        json.loads(text, object_pairs_hook=keep)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source}: not JSON ({error})")
    found = {}
    for key in wanted:
        values = {repr(value) for name, value in pairs if name == key}
        if not values:
            raise ReportError(f"{source}: no {key} ({wanted[key]})")
        if len(values) > 1:
            raise ReportError(f"{source}: {key} is given with different values ({', '.join(sorted(values))})")
        value = next(value for name, value in pairs if name == key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{source}: {key} is {value!r}, not a number")
        found[key] = number(value, key, source)
        if found[key] <= 0:
            raise ReportError(f"{source}: {key} is {value!r}, not above zero")
    return found


def parse_synth_stat(text, source, cells):
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[2] in cells:
            if fields[2] in counts:
                raise ReportError(f"{source}: {fields[2]} is counted twice")
            counts[fields[2]] = number(fields[0], f"the count of {fields[2]}", source, int)
    missing = [cell for cell in cells if cell not in counts]
    if missing:
        raise ReportError(f"{source}: no count of {', '.join(missing)}")
    return counts


def read_cells(path):
    cells = read_text(path, "cell list").split()
    if not cells:
        raise ReportError(f"{path}: lists no cell")
    return cells


def clock_period(text, source):
    periods = re.findall(r"^\s*set\s+clock_period\s+(\S+)\s*$", text, re.M)
    if not periods:
        periods = re.findall(r"^\s*create_clock\b.*-period\s+(\S+)", text, re.M)
    if len(periods) != 1:
        raise ReportError(f"{source}: expected one clock period, found {len(periods)}")
    period = number(periods[0], "the clock period", source)
    if period <= 0:
        raise ReportError(f"{source}: the clock period {period:g} is not above zero")
    return period


def flow_setting(text, source, name):
    values = re.findall(rf"^\s*export\s+{name}\s*\??=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise ReportError(f"{source}: expected one {name}, found {len(values)}")
    return values[0]


# static timing

def liberty_files(corner, kit_lib, our_lib):
    files = [Path(kit_lib) / f"sky130_fd_sc_hd__{corner}.lib", Path(our_lib) / f"widedrive__{corner}.lib"]
    for path in files:
        if not path.is_file():
            raise ReportError(f"{path}: no Liberty file")
        if re.search(r"\s", str(path)):
            raise ReportError(f"{path}: a Liberty path with a space cannot be passed to block/sta.tcl")
    return files


def run_sta(openroad, results, corner, libraries, cells, out, block):
    log = out.with_suffix(".log")
    out.unlink(missing_ok=True)
    environment = dict(os.environ, BLOCK_RESULTS=str(results), BLOCK_CORNER=corner,
                       BLOCK_LIBERTY=" ".join(str(path) for path in libraries),
                       BLOCK_CELLS=str(cells), BLOCK_STA_OUT=str(out))
    try:
        completed = subprocess.run([openroad, "-no_init", "-exit", str(STA_SCRIPT)], env=environment,
                                   capture_output=True, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise ReportError(f"{openroad}: no such program, so block/sta.tcl cannot run")
    except subprocess.TimeoutExpired:
        raise ReportError(f"openroad took more than {STA_TIMEOUT} s on {block} at {corner}")
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        errors = [line for line in (completed.stdout + completed.stderr).splitlines() if "Error" in line]
        cause = errors[-1] if errors else "no error line"
        raise ReportError(f"openroad failed on {block} at {corner} (exit {completed.returncode}): {cause}; see {log}")
    if not out.is_file():
        raise ReportError(f"openroad wrote no {out} for {block} at {corner}; see {log}")


# clock latency against the Liberty tables

def read_libraries(paths, cache):
    libraries = []
    for path in paths:
        path = str(path)
        if path not in cache:
            try:
                library = liberty.read(path)
            except liberty.LibertyError as error:
                raise ReportError(str(error))
            time_unit = library.simple.get("time_unit", "").replace(" ", "")
            load_unit = library.complex.get("capacitive_load_unit", [[]])[0]
            if (time_unit != "1ns" or len(load_unit) != 2 or liberty.finite(load_unit[0]) != 1.0
                    or load_unit[1].lower() != "pf"):
                raise ReportError(f"{path}: the units are not 1ns and 1pf, which block/sta.tcl prints")
            cache[path] = library
        libraries.append((path, cache[path]))
    return libraries


def delay_table(libraries, arc, edge):
    """The cell_rise or cell_fall table of an arc, with its timing_sense."""
    holders = [(path, library) for path, library in libraries if library.children("cell", arc.cell)]
    if len(holders) != 1:
        raise ReportError(f"{len(holders)} Liberty files of {', '.join(path for path, _ in libraries)} hold "
                          f"{arc.cell}, not one")
    path, library = holders[0]
    try:
        pin = library.child("cell", arc.cell).child("pin", arc.output_pin)
        timings = [timing for timing in pin.children("timing") if timing.simple.get("related_pin") == arc.input_pin]
        if len(timings) != 1 or timings[0].simple.get("timing_type", "combinational") != "combinational":
            raise ReportError(f"{path}: {arc.cell} has {len(timings)} timing groups from {arc.input_pin} to "
                              f"{arc.output_pin}, not one combinational")
        group = timings[0].child(TABLES[edge])
        template = library.child("lu_table_template", group.name())
        axes = (template.simple.get("variable_1"), template.simple.get("variable_2"))
        if axes != TABLE_AXES:
            raise ReportError(f"{path}: {TABLES[edge]} of {arc.cell} is indexed by {axes}, not by {TABLE_AXES}")
        table = liberty.Table(group)
    except liberty.LibertyError as error:
        raise ReportError(f"{path}: {arc.cell} {arc.input_pin} to {arc.output_pin}: {error}")
    return table, timings[0].simple.get("timing_sense")


def interpolate(table, transition, load):
    """Bilinear look-up in input transition and load, extended linearly past the grid's edges as the timer does."""
    def segment(points, value):
        if len(points) < 2 or any(second <= first for first, second in zip(points, points[1:])):
            raise ReportError(f"a table index {points} does not rise through two points or more")
        index = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
        return index, (value - points[index]) / (points[index + 1] - points[index])

    if not table.index_2:
        raise ReportError("a delay table has no index_2")
    row, across = segment(table.index_1, transition)
    column, down = segment(table.index_2, load)
    values = table.values
    return ((1 - across) * (1 - down) * values[row][column] + across * (1 - down) * values[row + 1][column]
            + (1 - across) * down * values[row][column + 1] + across * down * values[row + 1][column + 1])


def within_tolerance(liberty_delay, delay):
    return abs(liberty_delay - delay) <= LATENCY_TOLERANCE * delay


def grid_side(points, value, what):
    if value < points[0]:
        return [f"{what} below the grid"]
    if value > points[-1]:
        return [f"{what} above the grid"]
    return []


def check_arc(libraries, arc):
    table, _ = delay_table(libraries, arc, arc.edge)
    other, _ = delay_table(libraries, arc, "fall" if arc.edge == "rise" else "rise")
    outside = (grid_side(table.index_1, arc.transition, "input transition")
               + grid_side(table.index_2, arc.effective, "effective load"))
    return ArcCheck(arc, TABLES[arc.edge], outside, interpolate(table, arc.transition, arc.effective),
                    interpolate(other, arc.transition, arc.effective),
                    interpolate(table, arc.transition, 2 * arc.effective),
                    interpolate(table, arc.transition, arc.load))


def check_latency(block, corner, timing, libraries, source):
    path = timing.clock_path
    edge = path.edge
    checks = []
    for arc in path.arcs:
        _, sense = delay_table(libraries, arc, arc.edge)
        if sense == "positive_unate":
            expected = edge
        elif sense == "negative_unate":
            expected = "fall" if edge == "rise" else "rise"
        else:
            raise ReportError(f"{source}: {arc.cell} {arc.input_pin} to {arc.output_pin} is {sense}, so the edge "
                              f"of {arc.instance} cannot be told")
        if arc.edge != expected:
            raise ReportError(f"{source}: {arc.instance} ({arc.cell}, {sense}) gives a {arc.edge} edge for a {edge} "
                              f"edge at {arc.input_pin}")
        edge = arc.edge
        checks.append(check_arc(libraries, arc))
    if edge != "rise":
        raise ReportError(f"{source}: the clock path reaches {timing.figures['clock_latency_max_pin']} with a "
                          f"{edge} edge, but the latency is of the rising edge")
    return LatencyCheck(block, corner, timing.figures["clock_latency_max_ns"], path.source_latency,
                        sum(wire.delay for wire in path.wires), checks)


# a run

def read_block(name, run, cells_path, settings):
    platform, nickname = settings["platform"], settings["nickname"]
    results = Path(run) / "results" / platform / nickname / "base"
    logs = Path(run) / "logs" / platform / nickname / "base"
    reports = Path(run) / "reports" / platform / nickname / "base"
    cells = read_cells(cells_path)

    run_period = clock_period(read_text(results / "6_final.sdc", "final SDC"), results / "6_final.sdc")
    if abs(run_period - settings["period"]) > 1e-6:
        raise ReportError(f"{results / '6_final.sdc'}: clock period {run_period:g} ns, but "
                          f"{settings['sdc']} gives {settings['period']:g} ns")

    flow = parse_metrics(read_text(logs / "6_report.json", "flow metrics"), logs / "6_report.json", REPORT_METRICS)
    flow.update(parse_metrics(read_text(logs / "5_2_route.json", "route metrics"), logs / "5_2_route.json",
                              ROUTE_METRICS))
    if flow["finish__design__instance__utilization"] > 1:
        raise ReportError(f"{logs / '6_report.json'}: utilisation "
                          f"{flow['finish__design__instance__utilization']:g} is above 1")
    counts = parse_synth_stat(read_text(reports / "synth_stat.txt", "synthesis report"),
                              reports / "synth_stat.txt", cells)

    timings = {}
    libraries = {}
    for corner in CORNERS:
        out = settings["work"] / f"{name}_{corner}.txt"
        libraries[corner] = liberty_files(corner, settings["kit_lib"], settings["our_lib"])
        if not settings["reuse"]:
            run_sta(settings["openroad"], results, corner, libraries[corner], cells_path, out, name)
        timing = parse_sta(read_text(out, "timing figures"), out, corner)
        for load in timing.loads:
            if load.cell not in cells:
                raise ReportError(f"{out}: {load.instance} is a {load.cell}, which {cells_path} does not list")
        for cell in cells:
            placed = sum(1 for load in timing.loads if load.cell == cell)
            if placed != counts[cell]:
                raise ReportError(f"{out}: {placed} instances of {cell} in the routed block, "
                                  f"but synthesis made {counts[cell]}")
        timings[corner] = timing
    return Block(name, flow, counts, timings, libraries)


def latency_checks(blocks, settings):
    cache = {}
    checks = []
    for block in blocks:
        for corner in CORNERS:
            source = settings["work"] / f"{block.name}_{corner}.txt"
            libraries = read_libraries(block.libraries[corner], cache)
            checks.append(check_latency(block.name, corner, block.timings[corner], libraries, source))
    return checks


# worst figures

def worst_over_corners(block, key, least=True):
    pick = min if least else max
    corner = pick(CORNERS, key=lambda corner: block.timings[corner].figures[key])
    return corner, block.timings[corner].figures[key]


def worst_load(block, cell=None):
    """The load nearest its max_capacitance, or furthest past it, over the corners, with its corner."""
    rows = [(load.ratio, corner, load) for corner in CORNERS for load in block.timings[corner].loads
            if cell is None or load.cell == cell]
    ratio, corner, load = max(rows, key=lambda row: row[0])
    return corner, load


def latency_misses(checks):
    return [(check, arc) for check in checks for arc in check.arcs if not arc.met()]


def misses(blocks):
    found = []
    for block in blocks:
        for corner in CORNERS:
            for load in block.timings[corner].loads:
                if not load.met():
                    found.append((block, corner, load))
    return found


# report

def percent(ratio):
    # A ratio that rounds to 100% gets more decimals, so that a load just past the limit is
    # not printed as one that seems to meet it.
    value = ratio * 100
    for digits in range(1, 7):
        text = f"{value:.{digits}f}"
        if float(text) != 100.0:
            return text + "%"
    return "100.0%"


def nanoseconds(value):
    return f"{value:.3f}"


def timing_rows(block):
    rows = [
        ("setup slack (ns)", "setup_slack_ns"),
        ("setup total negative slack (ns)", "setup_tns_ns"),
        ("hold slack (ns)", "hold_slack_ns"),
        ("hold total negative slack (ns)", "hold_tns_ns"),
        ("clock latency, least (ns)", "clock_latency_min_ns"),
        ("clock latency, greatest (ns)", "clock_latency_max_ns"),
        ("clock skew (ns)", "clock_skew_ns"),
    ]
    lines = [f"| figure | {' | '.join(CORNERS)} |", "|---|" + "---:|" * len(CORNERS)]
    for label, key in rows:
        lines.append(f"| {label} | " + " | ".join(nanoseconds(block.timings[corner].figures[key])
                                                   for corner in CORNERS) + " |")
    return lines


def load_rows(block):
    lines = ["| cell | instances | largest load at tt (pF) | max_capacitance tt / ss / ff (pF) | "
             "largest load / max_capacitance |",
             "|---|---:|---:|---|---|"]
    for cell in sorted(block.counts):
        tt = [load for load in block.timings[CORNERS[0]].loads if load.cell == cell]
        largest = max(tt, key=lambda load: load.load)
        limits = []
        for corner in CORNERS:
            values = {load.limit for load in block.timings[corner].loads if load.cell == cell}
            limits.append(" or ".join(f"{value:.3f}" for value in sorted(values)))
        corner, worst = worst_load(block, cell)
        lines.append(f"| {cell} | {block.counts[cell]} | {largest.load:.4f} ({largest.instance}) | "
                     f"{' / '.join(limits)} | {percent(worst.ratio)} ({worst.instance} at {corner}) |")
    return lines


def flow_rows(ours, kit):
    def figures(block):
        flow = block.flow
        return [
            f"{flow['finish__design__instance__count__stdcell']:.0f}",
            f"{sum(block.counts.values())}",
            f"{flow['finish__design__core__area']:.0f}",
            f"{flow['finish__design__instance__utilization'] * 100:.1f}%",
            f"{flow['detailedroute__route__wirelength']:.0f}",
        ]
    labels = ["cells, taps included and fill excluded", "instances of the listed cells", "core area (um^2)", "utilisation",
              "routed wirelength (um)"]
    lines = ["| figure | ours | kit's |", "|---|---:|---:|"]
    for label, mine, theirs in zip(labels, figures(ours), figures(kit)):
        lines.append(f"| {label} | {mine} | {theirs} |")
    return lines


def comparison_rows(ours, kit):
    rows = [
        ("setup slack (ns)", "setup_slack_ns"),
        ("setup total negative slack (ns)", "setup_tns_ns"),
        ("hold slack (ns)", "hold_slack_ns"),
        ("clock latency, greatest (ns)", "clock_latency_max_ns"),
        ("clock skew (ns)", "clock_skew_ns"),
    ]
    header = " | ".join(f"{corner} ours | {corner} kit's" for corner in CORNERS)
    lines = [f"| figure | {header} |", "|---|" + "---:|" * (2 * len(CORNERS))]
    for label, key in rows:
        cells = []
        for corner in CORNERS:
            cells += [nanoseconds(ours.timings[corner].figures[key]), nanoseconds(kit.timings[corner].figures[key])]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    cells = []
    for corner in CORNERS:
        for block in (ours, kit):
            worst = max(block.timings[corner].loads, key=lambda load: load.ratio)
            cells.append(percent(worst.ratio))
    lines.append("| largest load / max_capacitance | " + " | ".join(cells) + " |")
    return lines


def signed_percent(ratio, digits=4):
    return f"{ratio * 100:+.{digits}f}%"


def latency_rows(checks):
    lines = ["| block | corner | latency (ns) | wires (ns) | OpenSTA, cell arcs (ns) | Liberty recomputation (ns) | "
             "difference (ps) | largest arc difference |",
             "|---|---|---:|---:|---:|---:|---:|---|"]
    for check in checks:
        largest = max(check.arcs, key=lambda arc: abs(arc.difference))
        lines.append(f"| {COLUMNS[check.block]} | {check.corner} | "
                     f"{check.latency:.6f} | {check.wires:.6f} | {check.timer:.6f} | {check.recomputed:.6f} | "
                     f"{(check.recomputed - check.timer) * 1000:+.4f} | "
                     f"{signed_percent(largest.difference)} ({largest.arc.instance}) |")
    return lines


def latency_sentences(checks):
    arcs = [(check, arc) for check in checks for arc in check.arcs]

    def gap(pair, key):
        check, arc = pair
        return abs(key(arc) - arc.arc.delay) / arc.arc.delay

    def where(pair):
        check, arc = pair
        return f"{arc.arc.instance} with {TITLES[check.block]} at {check.corner}"

    largest = max(arcs, key=lambda pair: abs(pair[1].difference))
    closest_edge = min(arcs, key=lambda pair: gap(pair, lambda arc: arc.other_edge))
    closest_double = min(arcs, key=lambda pair: gap(pair, lambda arc: arc.doubled_load))
    edge_gap = gap(closest_edge, lambda arc: arc.other_edge)
    double_gap = gap(closest_double, lambda arc: arc.doubled_load)
    if edge_gap > LATENCY_TOLERANCE:
        edge_text = (f"The other edge's table lies at least {edge_gap * 100:.2f}% from OpenSTA's delay at every arc "
                     f"(closest at {where(closest_edge)}), so a swapped cell_rise and cell_fall fails everywhere")
    else:
        edge_text = (f"The other edge's table lies only {edge_gap * 100:.4f}% from OpenSTA's delay at "
                     f"{where(closest_edge)}, within the tolerance, so a swapped edge would pass there")
    outside = sorted({(arc.arc.instance, side) for check, arc in arcs for side in arc.outside})
    if outside:
        outside_text = ("Look-ups outside the grid are extrapolated, for "
                        + ", ".join(f"{instance} ({side})" for instance, side in outside) + ".")
    else:
        outside_text = "Every look-up lies inside its grid."
    total = [check.arcs[-1].arc.effective / check.arcs[-1].arc.load for check in checks]
    at_total = [sum(arc.total_load for arc in check.arcs) / check.timer - 1 for check in checks]
    return [
        "We compare arc by arc and not the sums, because an error in one arc could hide in the sum. "
        f"Each arc must be within {LATENCY_TOLERANCE * 100:g}% of OpenSTA's delay. The largest difference here is "
        f"{signed_percent(largest[1].difference)} ({where(largest)}), about the rounding of the printed figures to "
        f"six decimals. {edge_text}, and a doubled effective load moves an arc by at least {double_gap * 100:.1f}% "
        f"({where(closest_double)}). {outside_text}",
        "",
        "The recomputation takes the effective capacitance and not the total load, because the wire resistance of "
        "the leaf nets shields much of their far capacitance. The leaf inverter's effective capacitance is "
        f"{min(total) * 100:.0f}% to {max(total) * 100:.0f}% of its total load, and at the total loads the "
        f"recomputed sums would be {min(at_total) * 100:.1f}% to {max(at_total) * 100:.1f}% above OpenSTA's.",
    ]


# the kit's cells that take the place of ours of another size
def stand_in_sentences(our_cells, kit_cells):
    sentences = []
    for cell in sorted(our_cells):
        kit_cell = KIT.get(cell)
        if kit_cell is None or kit_cell not in kit_cells:
            continue
        mine = cell.removeprefix("widedrive__")
        theirs = kit_cell.removeprefix("sky130_fd_sc_hd__")
        if mine != theirs:
            sentences.append(f"The kit has no {mine}, so its {theirs} takes that place.")
    return sentences


def summary_sentences(ours, kit):
    sentences = []
    for label, key in (("setup", "setup_slack_ns"), ("hold", "hold_slack_ns")):
        mine = worst_over_corners(ours, key)
        theirs = worst_over_corners(kit, key)
        sentences.append(f"The worst {label} slack over the three corners is {nanoseconds(mine[1])} ns at {mine[0]} "
                         f"with our cells and {nanoseconds(theirs[1])} ns at {theirs[0]} with the kit's.")
    return " ".join(sentences)


def design_paragraph(settings, our_cells, kit_cells):
    stand_ins = "".join(sentence + " " for sentence in stand_in_sentences(our_cells, kit_cells))
    return ("The register bank holds 32 words of 8 bits (block/make_regbank.py). Its clock tree, word enables and "
            "clear are instances of our cells, and OpenROAD-flow-scripts places and routes it on "
            f"{settings['platform']}. The comparison block is the same RTL with the kit's cell of the same name "
            f"in each of those places. {stand_ins}The clock period is {settings['period']:g} ns "
            "(block/constraint.sdc). The clock tree is in the RTL, so CTS is skipped and the clock is propagated "
            "through it. Our block fixes its corner pairs near the core's middle (block/corner_pairs.tcl), and the "
            "kit's block, whose cells are one row high, leaves every cell to the placer.")


def report(ours, kit, settings, found, checks, late):
    first = (f"<!-- Written by tools/block_report.py from the flow runs in {settings['runs']['ours']} and "
             f"{settings['runs']['kit']}; do not edit. -->")
    lines = [
        first,
        "# Register bank: our cells beside the kit's",
        "",
        design_paragraph(settings, ours.counts, kit.counts),
        "",
        f"Both blocks were run at commit {settings['commit']} on {settings['date']}, on a machine with "
        f"{settings['cores']} cores. The timing comes from block/sta.tcl, which reads each block's 6_final.odb, "
        "6_final.sdc and 6_final.spef with the kit's Liberty and ours at each corner. The SPEF is the flow's own "
        "extraction at its one RC corner, and it is used at all three Liberty corners. The cell count, core "
        "area, utilisation and wirelength are the flow's own figures (6_report.json and 5_2_route.json), and "
        "the instances of each listed cell are those of the synthesis report (synth_stat.txt). The routed "
        "block must hold the same number of each. The flow itself reads the tt Liberty only, so its repair "
        "works at tt and not at the other corners.",
        "",
        "Clock latency is the arrival of the rising clock edge at a flip-flop's clock pin, in the setup "
        "analysis, and the skew is the greatest latency less the least. The load of an instance is the "
        "capacitance that its output drives in the routed block, wire and pins, against the max_capacitance "
        "of its cell in the Liberty file of the corner.",
        "",
        "## Comparison",
        "",
        summary_sentences(ours, kit),
        "",
        *flow_rows(ours, kit),
        "",
        *comparison_rows(ours, kit),
        "",
    ]
    if not found:
        lines += ["Every instance of the listed cells drives no more than its max_capacitance at every corner.", ""]
    lines += [
        "## Clock latency against the Liberty tables",
        "",
        "At each corner block/sta.tcl follows the rising clock edge in the setup analysis to the flip-flop clock pin "
        "with the greatest latency. For every cell arc on the way it "
        "prints the input transition, the total load and the effective capacitance that OpenSTA's delay "
        "calculator found for the arc's edge (report_dcalc), and the arc's delay and output edge. We look up "
        "cell_rise or cell_fall, by the output edge, in the Liberty file of the corner at that transition and "
        "effective capacitance, bilinearly and with the end intervals extended outside the grid, as the timer does. "
        "OpenSTA's figure is the latency less its source latency, the delay of the clock port's driving cell "
        "and the wire delays, which is the sum of its arc delays.",
        "",
        *latency_sentences(checks),
        "",
        *latency_rows(checks),
        "",
    ]
    if found or late:
        lines += ["## Misses", ""]
        for block, corner, load in found:
            lines.append(f"- {load.instance} ({load.cell}, {TITLES[block.name]}) at {corner} drives "
                         f"{load.load:.4f} pF, above its max_capacitance of {load.limit:.4f} pF")
        for check, arc in late:
            lines.append(f"- {arc_miss(check, arc)}")
        lines.append("")
    for block in (ours, kit):
        lines += [f"## Block with {TITLES[block.name]}", "", *timing_rows(block), "", *load_rows(block), ""]
    return "\n".join(lines)


def arc_miss(check, arc):
    return (f"the clock arc of {arc.arc.instance} ({arc.arc.cell}, {TITLES[check.block]}) at {check.corner} takes "
            f"{arc.arc.delay:.6f} ns in OpenSTA, but {arc.table} gives {arc.liberty_delay:.6f} ns at "
            f"{arc.arc.transition:.6f} ns and {arc.arc.effective:.6f} pF, {signed_percent(arc.difference)}, beyond "
            f"{LATENCY_TOLERANCE * 100:g}%")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ours", required=True, metavar="RUN", help="the flow's work folder of the block with our cells")
    parser.add_argument("--ours-cells", required=True, metavar="FILE", help="cells.txt of its RTL")
    parser.add_argument("--kit", metavar="RUN", help="the flow's work folder of the block with the kit's cells; "
                        "without it, only the loads of our block are checked and no report is written")
    parser.add_argument("--kit-cells", metavar="FILE", help="cells.txt of its RTL")
    parser.add_argument("--commit", help="the commit of the runs, with '+ changes' where the tree differed")
    parser.add_argument("--date")
    parser.add_argument("--cores", type=int, help="cores of the machine that ran them")
    parser.add_argument("--our-lib", default=str(ROOT / "views" / "lib"), metavar="FOLDER")
    parser.add_argument("--kit-lib", metavar="FOLDER", help="default: the kit's hd Liberty under $PDK_ROOT")
    parser.add_argument("--sdc", default=str(ROOT / "block" / "constraint.sdc"))
    parser.add_argument("--config", default=str(ROOT / "block" / "config.mk"))
    parser.add_argument("--work", default=str(ROOT / "build" / "block_report"), metavar="FOLDER",
                        help="where block/sta.tcl writes its figures")
    parser.add_argument("--reuse", action="store_true", help="read the figures in --work instead of running openroad")
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--out", default=str(ROOT / "reports" / "block.md"))
    arguments = parser.parse_args(argv)
    check_only = arguments.kit is None
    if check_only and arguments.kit_cells is not None:
        parser.error("--kit-cells needs --kit")
    if not check_only and None in (arguments.kit_cells, arguments.commit, arguments.date, arguments.cores):
        parser.error("a report needs --kit-cells, --commit, --date and --cores")

    try:
        kit_lib = arguments.kit_lib
        if kit_lib is None:
            if not os.environ.get("PDK_ROOT"):
                raise ReportError("PDK_ROOT is not set, so the kit's Liberty cannot be found; give --kit-lib")
            kit_lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
        config = read_text(arguments.config, "flow configuration")
        settings = {
            "platform": flow_setting(config, arguments.config, "PLATFORM"),
            "nickname": flow_setting(config, arguments.config, "DESIGN_NICKNAME"),
            "sdc": arguments.sdc,
            "period": clock_period(read_text(arguments.sdc, "constraints"), arguments.sdc),
            "work": Path(arguments.work),
            "reuse": arguments.reuse,
            "openroad": arguments.openroad,
            "kit_lib": kit_lib,
            "our_lib": arguments.our_lib,
            "commit": arguments.commit,
            "date": arguments.date,
            "cores": arguments.cores,
            "runs": {"ours": arguments.ours, "kit": arguments.kit},
        }
        settings["work"].mkdir(parents=True, exist_ok=True)
        ours = read_block("ours", arguments.ours, arguments.ours_cells, settings)
        kit = None if check_only else read_block("kit", arguments.kit, arguments.kit_cells, settings)
        checks = [] if check_only else latency_checks([ours, kit], settings)
    except ReportError as error:
        print(f"{PROGRAM}: {error}; nothing written", file=sys.stderr)
        return 2

    if check_only:
        found = misses([ours])
        for corner in CORNERS:
            worst = max(ours.timings[corner].loads, key=lambda load: load.ratio)
            print(f"{PROGRAM}: {corner}: largest load {worst.instance} ({worst.cell}) {worst.load:.6f} pF "
                  f"against {worst.limit:.6f} pF ({percent(worst.ratio)})")
        for block, corner, load in found:
            print(f"{PROGRAM}: FAIL, {load.instance} ({load.cell}) drives {load.load:.6f} pF at {corner}, "
                  f"above its max_capacitance of {load.limit:.6f} pF")
        if found:
            return 1
        print(f"{PROGRAM}: every listed instance is within its max_capacitance at {', '.join(CORNERS)}")
        return 0

    found = misses([ours, kit])
    late = latency_misses(checks)
    text = report(ours, kit, settings, found, checks, late)
    out = Path(arguments.out)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    for block, corner, load in found:
        print(f"{PROGRAM}: FAIL, {load.instance} ({load.cell}) in the block with {TITLES[block.name]} drives "
              f"{load.load:.6f} pF at {corner}, above its max_capacitance of {load.limit:.6f} pF")
    for check, arc in late:
        print(f"{PROGRAM}: FAIL, {arc_miss(check, arc)}")
    if found or late:
        return 1
    print(f"{PROGRAM}: wrote {out}; every listed instance is within its max_capacitance at {', '.join(CORNERS)}, "
          f"and every clock arc within {LATENCY_TOLERANCE * 100:g}% of its Liberty table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
