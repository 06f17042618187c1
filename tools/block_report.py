#!/usr/bin/env python3
"""Writes reports/block.md: the routed register bank with our cells beside the one with the kit's."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROGRAM = "block_report"
STA_SCRIPT = ROOT / "block" / "sta.tcl"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
BLOCKS = ("ours", "kit")
TITLES = {"ours": "our cells", "kit": "the kit's cells"}
STA_TIMEOUT = 600
INFINITE = 1e29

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


class Timing:
    def __init__(self, corner, figures, loads):
        self.corner = corner
        self.figures = figures
        self.loads = loads


class Block:
    def __init__(self, name, flow, counts, timings):
        self.name = name
        self.flow = flow
        self.counts = counts
        self.timings = timings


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

def parse_sta(text, source, corner):
    figures = {}
    loads = []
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
    return Timing(corner, figures, loads)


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
    for corner in CORNERS:
        out = settings["work"] / f"{name}_{corner}.txt"
        if not settings["reuse"]:
            libraries = liberty_files(corner, settings["kit_lib"], settings["our_lib"])
            run_sta(settings["openroad"], results, corner, libraries, cells_path, out, name)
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
    return Block(name, flow, counts, timings)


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


def summary_sentences(ours, kit):
    sentences = []
    for label, key in (("setup", "setup_slack_ns"), ("hold", "hold_slack_ns")):
        mine = worst_over_corners(ours, key)
        theirs = worst_over_corners(kit, key)
        sentences.append(f"The worst {label} slack over the three corners is {nanoseconds(mine[1])} ns at {mine[0]} "
                         f"with our cells and {nanoseconds(theirs[1])} ns at {theirs[0]} with the kit's.")
    return " ".join(sentences)


def report(ours, kit, settings, found):
    first = (f"<!-- Written by tools/block_report.py from the flow runs in {settings['runs']['ours']} and "
             f"{settings['runs']['kit']}; do not edit. -->")
    lines = [
        first,
        "# Register bank: our cells beside the kit's",
        "",
        "The register bank holds 32 words of 8 bits (block/make_regbank.py). Its clock tree, word enables and "
        "clear are instances of our cells, and OpenROAD-flow-scripts places and routes it on "
        f"{settings['platform']}. The comparison block is the same RTL with the kit's cell of the same name "
        f"in each of those places. The clock period is {settings['period']:g} ns (block/constraint.sdc). The "
        "clock tree is in the RTL, so CTS is skipped and the clock is propagated through it. Our block fixes "
        "its corner pairs near the core's middle (block/corner_pairs.tcl), and the kit's block, whose cells "
        "are one row high, leaves every cell to the placer.",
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
    if found:
        lines += ["## Misses", ""]
        for block, corner, load in found:
            lines.append(f"- {load.instance} ({load.cell}, {TITLES[block.name]}) at {corner} drives "
                         f"{load.load:.4f} pF, above its max_capacitance of {load.limit:.4f} pF")
        lines.append("")
    else:
        lines += ["Every instance of the listed cells drives no more than its max_capacitance at every corner.", ""]
    for block in (ours, kit):
        lines += [f"## Block with {TITLES[block.name]}", "", *timing_rows(block), "", *load_rows(block), ""]
    return "\n".join(lines)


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
    text = report(ours, kit, settings, found)
    out = Path(arguments.out)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    for block, corner, load in found:
        print(f"{PROGRAM}: FAIL, {load.instance} ({load.cell}) in the block with {TITLES[block.name]} drives "
              f"{load.load:.6f} pF at {corner}, above its max_capacitance of {load.limit:.6f} pF")
    if found:
        return 1
    print(f"{PROGRAM}: wrote {out}; every listed instance is within its max_capacitance at {', '.join(CORNERS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
