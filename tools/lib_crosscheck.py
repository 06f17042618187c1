#!/usr/bin/env python3
"""Our own deck for the Liberty figures that signoff leaves to us: power by edge, max_capacitance, specify delays."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty  # noqa: E402

PROGRAM = "lib_crosscheck"
CONFIG = Path("signoff/widedrive.toml")
EXTRACTED = Path("build/extracted")
RUNS = Path("build/lib_crosscheck")
KIT = "sky130A/libs.tech/combined"

SUPPLIES = ("VPWR", "VPB")
GROUNDS = ("VGND", "VNB")
PASSIVE_CORNERS = ("typ", "low", "high")

# Two decks on the same netlist and models agree to well under 1% (a 1 ps step limit moves
# ours by 0.13% at most), so 5% leaves room for a characteriser with other windows and steps.
# A factor of two is 100% or 50% off. A swap shows only where the two edges differ by more
# than 5% of the larger, which distinct_edges demands. clkbuf_16's edges are the closest, 6.6%
# apart at tt.
POWER_TOLERANCE = 0.05

# max_capacitance: at the sharpest input transition of index_1, the slower output transition
# there within 2% of max_transition, and past it with 5% more load
TRANSITION_TOLERANCE = 0.02
LOAD_STEP = 0.05

# specify delays are printed in ns with this many decimals
DELAY_DECIMALS = 4

# simulation
LEAD_NS = 0.1
TAIL_NS = 0.1
SETTLE_TRANSITIONS = 10
SETTLED = 1e-3
STEP_PS = 1
MAX_STEP_PS = 5
SPICE_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"]


class CheckError(Exception):
    pass


# configuration

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    lib: Path


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the configuration ({error})")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: unreadable configuration ({error})")


def gather_config(path, seen=()):
    """Corners merged by name and the [library] table, the included files' first."""
    path = Path(path)
    if path.resolve() in seen:
        raise CheckError(f"{path} includes itself")
    data = read_toml(path)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise CheckError(f"{path}: include must be a path or a list of paths")

    corners, library = {}, {}
    for other in included:
        other_corners, other_library = gather_config(other, (*seen, path.resolve()))
        for name, entry in other_corners.items():
            corners.setdefault(name, {}).update(entry)
        library.update(other_library)

    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{path}: corner must be an array of tables")
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CheckError(f"{path}: a [[corner]] has no name")
        known = corners.setdefault(name, {})
        for key, value in entry.items():
            if key in known and known[key] != value:
                raise CheckError(f"{path}: corner {name} sets {key} again, to another value")
            known[key] = value
    table = data.get("library", {})
    if not isinstance(table, dict):
        raise CheckError(f"{path}: library must be a table")
    library.update(table)
    return corners, library


def read_config(path):
    """The corners, the cell list and the Verilog path pattern."""
    entries, library = gather_config(path)
    corners = []
    for name, entry in entries.items():
        where = f"{path}: corner {name}"
        for key in ("process", "vdd", "temp", "lib"):
            if key not in entry:
                raise CheckError(f"{where} has no {key}")
        vdd, temp = entry["vdd"], entry["temp"]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (vdd, temp)):
            raise CheckError(f"{where}: vdd and temp must be numbers")
        if vdd <= 0:
            raise CheckError(f"{where}: vdd must be positive")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if res not in PASSIVE_CORNERS or cap not in PASSIVE_CORNERS:
            raise CheckError(f"{where}: res and cap are each one of {', '.join(PASSIVE_CORNERS)}")
        lib = entry["lib"]
        if not isinstance(lib, list) or len(lib) != 1 or not isinstance(lib[0], str):
            raise CheckError(f"{where}: lib must list one Liberty file")
        corners.append(Corner(name, str(entry["process"]), float(vdd), float(temp), res, cap, Path(lib[0])))
    if not corners:
        raise CheckError(f"{path}: no [[corner]]")

    cells = library.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise CheckError(f"{path}: [library] cells must list the cells")
    verilog = library.get("verilog")
    if not isinstance(verilog, str) or "{cell}" not in verilog:
        raise CheckError(f"{path}: [library] verilog must be a path pattern with {{cell}}")
    return corners, cells, verilog


def typical(corners):
    found = [corner for corner in corners if corner.process == "tt"]
    if len(found) != 1:
        raise CheckError(f"expected one tt corner, found {len(found)}")
    return found[0]


# Liberty

@dataclass(frozen=True)
class Thresholds:
    slew_low: float
    slew_high: float


@dataclass
class CellView:
    name: str
    input: str
    output: str
    inverting: bool
    max_capacitance: float
    max_transition: float
    timing: dict
    power: dict


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def read_library(path):
    try:
        return liberty.read(path)
    except liberty.LibertyError as error:
        raise CheckError(f"garbled or missing Liberty: {error}")


def library_thresholds(library, corner, path):
    def simple(key):
        if key not in library.simple:
            raise CheckError(f"{path}: the library has no {key}")
        return library.simple[key]

    def number(key):
        try:
            return library.number(key)
        except liberty.LibertyError as error:
            raise CheckError(f"{path}: {error}")

    for key, expected in (("time_unit", "1ns"), ("voltage_unit", "1V")):
        if simple(key) != expected:
            raise CheckError(f"{path}: {key} is {simple(key)!r}, and this check reads {expected!r}")
    load_unit = library.complex.get("capacitive_load_unit")
    if (not load_unit or len(load_unit[0]) != 2 or liberty.finite(load_unit[0][0]) != 1.0
            or load_unit[0][1].lower() != "pf"):
        raise CheckError(f"{path}: capacitive_load_unit is not (1, pf)")
    if "slew_derate_from_library" in library.simple and number("slew_derate_from_library") != 1.0:
        raise CheckError(f"{path}: slew_derate_from_library is not 1")

    for key, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if not math.isclose(number(key), expected, rel_tol=1e-6, abs_tol=1e-9):
            raise CheckError(f"{path}: {key} is {number(key):g}, and corner {corner.name} has {expected:g}")

    levels = []
    for bound in ("lower", "upper"):
        rise, fall = (number(f"slew_{bound}_threshold_pct_{edge}") for edge in ("rise", "fall"))
        if rise != fall:
            raise CheckError(f"{path}: slew_{bound}_threshold_pct differs for rise ({rise:g}) and fall ({fall:g})")
        levels.append(rise / 100)
    if not 0 < levels[0] < levels[1] < 1:
        raise CheckError(f"{path}: slew thresholds {levels[0]:g} and {levels[1]:g} are not in order within 0 and 1")
    return Thresholds(*levels)


def cell_view(library, cell, path):
    where = f"{path}: cell {cell}"
    try:
        group = library.child("cell", cell)
        pins = group.children("pin")
        inputs = [pin for pin in pins if pin.simple.get("direction") == "input"]
        outputs = [pin for pin in pins if pin.simple.get("direction") == "output"]
        if len(inputs) != 1 or len(outputs) != 1 or len(pins) != 2:
            raise CheckError(f"{where}: expected one input and one output pin, found {len(inputs)} and {len(outputs)} "
                             f"of {len(pins)} pins")
        input_pin, output_pin = inputs[0].name(), outputs[0]

        function = re.sub(r"[\s()]", "", output_pin.simple.get("function", ""))
        if function not in (input_pin, "!" + input_pin):
            raise CheckError(f"{where}: function {output_pin.simple.get('function')!r} of pin {output_pin.name()} "
                             f"is neither {input_pin} nor its inverse")

        def related(kind):
            found = [entry for entry in output_pin.children(kind) if entry.simple.get("related_pin") == input_pin]
            if len(found) != 1:
                raise CheckError(f"{where}: pin {output_pin.name()} has {len(found)} {kind} groups of related_pin "
                                 f"{input_pin}, not one")
            return found[0]

        timing, power = related("timing"), related("internal_power")
        view = CellView(
            name=cell, input=input_pin, output=output_pin.name(), inverting=function.startswith("!"),
            max_capacitance=output_pin.number("max_capacitance"), max_transition=output_pin.number("max_transition"),
            timing={kind: liberty.Table(timing.child(kind)) for kind in TIMING_TABLES},
            power={kind: liberty.Table(power.child(kind)) for kind in POWER_TABLES})
    except liberty.LibertyError as error:
        raise CheckError(f"{where}: {error}")

    for kind, table in {**view.timing, **view.power}.items():
        if not table.index_2:
            raise CheckError(f"{where}: {kind} has no index_2")
        for index in (table.index_1, table.index_2):
            if any(value <= 0 for value in index) or any(b <= a for a, b in zip(index, index[1:])):
                raise CheckError(f"{where}: an index of {kind} is not positive and rising")
    if view.max_capacitance <= 0 or view.max_transition <= 0:
        raise CheckError(f"{where}: max_capacitance and max_transition must be positive")
    return view


def sharpest_transition(view, where):
    first = [view.timing[kind].index_1[0] for kind in ("rise_transition", "fall_transition")]
    if not math.isclose(*first, rel_tol=1e-6):
        raise CheckError(
            f"{where}: rise_transition and fall_transition start index_1 at {first[0]:g} and {first[1]:g} ns")
    return first[0]


def middle(index, where):
    if len(index) % 2 == 0:
        raise CheckError(f"{where}: an index of {len(index)} points has no middle point")
    return len(index) // 2


# netlists

def subckt_ports(path, cell):
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the extracted netlist ({error})")
    opening = [number for number, line in enumerate(lines) if re.match(r"\s*\.subckt\s", line, re.IGNORECASE)]
    if len(opening) != 1:
        raise CheckError(f"{path}: expected one .subckt, found {len(opening)}")
    start = opening[0]
    fields = lines[start].split()
    if len(fields) < 2 or fields[1] != cell:
        raise CheckError(f"{path}: the .subckt is not {cell}")
    ports = fields[2:]
    following = start + 1
    while following < len(lines) and lines[following].lstrip().startswith("+"):
        ports += lines[following].lstrip()[1:].split()
        following += 1
    if not any(re.match(rf"\s*\.ends(\s+{re.escape(cell)})?\s*$", line, re.IGNORECASE) for line in lines[start:]):
        raise CheckError(f"{path}: .subckt {cell} is never closed by .ends")
    return ports


def check_ports(ports, view, path):
    expected = {view.input, view.output, *SUPPLIES, *GROUNDS}
    if sorted(ports) != sorted(expected):
        raise CheckError(f"{path}: ports {' '.join(ports)} are not {view.input}, {view.output} and "
                         f"{', '.join(SUPPLIES + GROUNDS)}")


# deck

@dataclass(frozen=True)
class Instance:
    number: int
    view: CellView
    ports: tuple
    input_rises: bool
    transition_ns: float
    load_pf: float
    role: str

    @property
    def output_rises(self):
        return self.input_rises != self.view.inverting

    @property
    def edge(self):
        return "rise" if self.output_rises else "fall"

    def about(self):
        return (f"{self.view.name} output {self.edge} at {self.transition_ns:g} ns and {self.load_pf:g} pF "
                f"({self.role})")


def power_instances(view, where):
    instances = []
    for kind in POWER_TABLES:
        table = view.power[kind]
        i, j = middle(table.index_1, f"{where}, {kind}"), middle(table.index_2, f"{where}, {kind}")
        output_rises = kind == "rise_power"
        instances.append(dict(
            view=view, input_rises=output_rises != view.inverting, transition_ns=table.index_1[i],
            load_pf=table.index_2[j], role=kind))
    return instances


def max_capacitance_instances(view, where):
    transition = sharpest_transition(view, where)
    instances = []
    for role, load in (("at max_capacitance", view.max_capacitance),
                       ("above max_capacitance", view.max_capacitance * (1 + LOAD_STEP))):
        for input_rises in (True, False):
            instances.append(dict(
                view=view, input_rises=input_rises, transition_ns=transition, load_pf=load, role=role))
    return instances


def ramp_ns(transition_ns, thresholds):
    return transition_ns / (thresholds.slew_high - thresholds.slew_low)


def window_end_ns(instances, thresholds):
    """Ten of the slowest allowed transitions after the longest input ramp."""
    longest = max(ramp_ns(instance.transition_ns, thresholds) for instance in instances)
    slowest = max(instance.view.max_transition for instance in instances)
    return LEAD_NS + longest + SETTLE_TRANSITIONS * slowest


def model_lines(corner, kit):
    folder = kit / KIT
    parameters = {"typ": "nom"}
    tables = {"typ": "typical"}
    res, cap = corner.res, corner.cap
    rescap = f"res_{tables.get(res, res)}__cap_{tables.get(cap, cap)}"
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{parameters.get(res, res)}.spice",
        f"continuous/parameters_cap_{parameters.get(cap, cap)}.spice",
        *(f"continuous/models_{part}.spice"
          for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    for name in files:
        if not (folder / name).is_file():
            raise CheckError(f"{folder / name}: no such model file for corner {corner.name}")
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    return ([f".param {switch}" for switch in switches] + [f".include {folder / name}" for name in files]
            + [f".temp {corner.temp:g}"])


def measure_names(instance):
    n = instance.number
    if instance.role in POWER_TABLES:
        return {"charge": f"q_{n}", "current": f"iend_{n}", "end": f"vend_{n}"}
    return {"slew": f"slew_{n}"}


def deck_text(corner, kit, netlists, instances, thresholds):
    vdd = corner.vdd
    end = window_end_ns(instances, thresholds)
    lines = [f"* {PROGRAM} {corner.name}: {len(instances)} instances, {corner.process} {vdd:g} V {corner.temp:g} C",
             *model_lines(corner, kit)]
    lines += [f".include {Path(path).resolve()}" for path in netlists]

    # KLU takes half the time of Sparse on decks of this many instances
    lines.append(".options klu")

    for instance in instances:
        n, view = instance.number, instance.view
        before, after = (0.0, vdd) if instance.input_rises else (vdd, 0.0)
        ramp = ramp_ns(instance.transition_ns, thresholds)
        nodes = []
        for port in instance.ports:
            if port == view.input:
                nodes.append(f"in_{n}")
            elif port == view.output:
                nodes.append(f"out_{n}")
            elif port in SUPPLIES:
                nodes.append(f"supply_{n}")
            else:
                nodes.append("0")
        lines += [
            "",
            f"* {instance.about()}",
            f"vin_{n} in_{n} 0 pwl(0 {before:g} {LEAD_NS:g}n {before:g} {LEAD_NS + ramp:.9g}n {after:g})",
            f"vdd_{n} supply_{n} 0 {vdd:g}",
            f"x_{n} {' '.join(nodes)} {view.name}",
            f"c_{n} out_{n} 0 {instance.load_pf:.9g}p",
        ]

    # The run goes on a little past the windows, since a measure at its very last point can
    # fall out of the interval. The last tenth of a window gives the new state's static current.
    quiet = end - 0.1 * (end - LEAD_NS)
    low, high = thresholds.slew_low * vdd, thresholds.slew_high * vdd
    lines += ["", ".control", "set num_threads=1", f"tran {STEP_PS}p {end + TAIL_NS:.9g}n 0 {MAX_STEP_PS}p"]
    for instance in instances:
        n, names = instance.number, measure_names(instance)
        if "slew" in names:
            first, second = (low, high) if instance.output_rises else (high, low)
            lines.append(f"meas tran {names['slew']} trig v(out_{n}) val={first:.9g} {instance.edge}=1 "
                         f"targ v(out_{n}) val={second:.9g} {instance.edge}=1")
        else:
            lines += [
                f"meas tran {names['charge']} integ i(vdd_{n}) from={LEAD_NS:g}n to={end:.9g}n",
                f"meas tran {names['current']} avg i(vdd_{n}) from={quiet:.9g}n to={end:.9g}n",
                f"meas tran {names['end']} find v(out_{n}) at={end:.9g}n",
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), end


# ngspice output

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
LEADING_NAME = re.compile(r"\s*([A-Za-z_]\w*)\s*=")
VALUE_LINE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+(?:targ|trig|from|to|at)=\s*{NUMBER})*)\s*")
FAILED = re.compile(r"error:\s*measure\s+(\S+)|\bmeas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!", re.IGNORECASE)
FATAL = re.compile(
    r"^\s*(?:error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"no such command|unable to open|could not find a valid modelname|is not a valid .* line|"
    r"^\s*undefined parameter|too (?:few|many) parameters for subcircuit|can't find|unknown subckt", re.IGNORECASE)


def read_measurements(text, expected, where):
    """{name: value} of every expected measurement. A failed, garbled, repeated or missing one stops."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        failed = FAILED.search(line)
        if failed:
            name = (failed.group(1) or failed.group(2)).lower()
            raise CheckError(f"{where}: measurement {name} failed ({expected.get(name, 'not one of ours')}; "
                             f"output line {number}: {line.strip()})")
        leading = LEADING_NAME.match(line)
        name = leading.group(1).lower() if leading else None
        if name in expected:
            if re.fullmatch(r"\s*\w+\s*=\s*failed\s*", line, re.IGNORECASE):
                raise CheckError(f"{where}: measurement {name} failed ({expected[name]}; "
                                 f"output line {number}: {line.strip()})")
            value = VALUE_LINE.fullmatch(line)
            if not value:
                raise CheckError(f"{where}: garbled value of measurement {name} ({expected[name]}; "
                                 f"output line {number}: {line.strip()})")
            if name in found:
                raise CheckError(f"{where}: measurement {name} is printed twice (output line {number})")
            found[name] = float(value.group(2))
            continue
        if FATAL.search(line):
            raise CheckError(f"{where}: ngspice error on output line {number}: {line.strip()}")
    for name, about in expected.items():
        if name not in found:
            raise CheckError(f"{where}: ngspice printed no value for measurement {name} ({about})")
    return found


def run_ngspice(folder, deck, where):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("deck.sp", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        completed = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH")
    text = completed.stdout.decode("utf-8", errors="replace")
    (folder / "ngspice.log").write_text(text)
    if completed.returncode != 0:
        raise CheckError(f"{where}: ngspice exited with {completed.returncode}; see {folder / 'ngspice.log'}")
    return text


# figures

def internal_energy_pj(values, instance, vdd, window_ns):
    """Energy from VPWR over the edge less leakage and, on a rising output, the load's C vdd^2."""
    supply = -vdd * values["charge"]
    leakage = -vdd * values["current"] * window_ns * 1e-9
    load = instance.load_pf * vdd ** 2 if instance.output_rises else 0.0
    return (supply - leakage) * 1e12 - load


def settled(values, instance, vdd, where):
    rail = vdd if instance.output_rises else 0.0
    if abs(values["end"] - rail) > SETTLED * vdd:
        raise CheckError(f"{where}: {instance.about()} ends at {values['end']:g} V, not settled to {rail:g} V")


# comparisons

@dataclass(frozen=True)
class Result:
    cell: str
    corner: str
    figure: str
    text: str
    missed: bool

    def __str__(self):
        return f"{self.cell} {self.corner} {self.figure}: {self.text}" + (" MISSED" if self.missed else "")


def relative(value, reference):
    return (value - reference) / abs(reference) if reference else math.inf


def compare_power(cell, corner, figure, deck_pj, liberty_pj, tolerance=POWER_TOLERANCE):
    error = relative(liberty_pj, deck_pj)
    missed = not (math.isfinite(error) and abs(error) <= tolerance)
    text = f"Liberty {liberty_pj:.6g} pJ, deck {deck_pj:.6g} pJ, {100 * error:+.2f}% (limit {100 * tolerance:g}%)"
    return Result(cell, corner, figure, text, missed)


def distinct_edges(cell, corner, rise_pj, fall_pj, tolerance=POWER_TOLERANCE):
    """Swapped tables miss both power comparisons only where the edges differ by more than the tolerance."""
    gap = abs(rise_pj - fall_pj)
    needed = tolerance * max(abs(rise_pj), abs(fall_pj))
    return Result(cell, corner, "power edges apart",
                  f"deck rise {rise_pj:.6g} pJ and fall {fall_pj:.6g} pJ differ by {gap:.6g} pJ "
                  f"(must exceed {needed:.6g} pJ for a swap to show)",
                  not gap > needed)


def compare_max_capacitance(cell, corner, max_capacitance, max_transition, at_ns, above_ns,
                            tolerance=TRANSITION_TOLERANCE, step=LOAD_STEP):
    error = relative(at_ns, max_transition)
    return [
        Result(cell, corner, "max_capacitance",
               f"slowest transition {at_ns:.6g} ns at {max_capacitance:.6g} pF, max_transition {max_transition:g} ns, "
               f"{100 * error:+.2f}% (limit {100 * tolerance:g}%)",
               not (math.isfinite(error) and abs(error) <= tolerance)),
        Result(cell, corner, "max_capacitance step",
               f"slowest transition {above_ns:.6g} ns at {max_capacitance * (1 + step):.6g} pF "
               f"({100 * step:g}% more load), must exceed max_transition {max_transition:g} ns",
               not above_ns > max_transition),
    ]


# specify

@dataclass(frozen=True)
class Specify:
    corner: str
    transition: str
    load: str
    source: str
    target: str
    rise: str
    fall: str


DECIMAL = r"\d+\.\d+"
SPECIFY_NOTE = re.compile(
    rf"//\s*(\S+) cell_rise and cell_fall at input transition ({DECIMAL}) ns and load ({DECIMAL}) pF")
SPECIFY_PATH = re.compile(rf"\(\s*(\w+)\s*[+-]?=>\s*(\w+)\s*\)\s*=\s*\(\s*({DECIMAL})\s*,\s*({DECIMAL})\s*\)\s*;")


def read_specify(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the Verilog ({error})")
    blocks = re.findall(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.MULTILINE | re.DOTALL)
    if len(blocks) != 1:
        raise CheckError(f"{path}: expected one specify ... endspecify block, found {len(blocks)}")
    notes, paths = [], []
    for line in blocks[0].splitlines():
        line = line.strip()
        if not line:
            continue
        note, delay = SPECIFY_NOTE.fullmatch(line), SPECIFY_PATH.fullmatch(line)
        if note:
            notes.append(note.groups())
        elif delay:
            paths.append(delay.groups())
        else:
            raise CheckError(f"{path}: garbled line in the specify block: {line}")
    if len(notes) != 1 or len(paths) != 1:
        raise CheckError(f"{path}: the specify block needs one note of its table point and one path delay, "
                         f"found {len(notes)} and {len(paths)}")
    for delay in paths[0][2:]:
        if len(delay.split(".")[1]) != DELAY_DECIMALS:
            raise CheckError(f"{path}: delay {delay} is not printed with {DELAY_DECIMALS} decimals")
    return Specify(*notes[0], *paths[0])


def half_digit(text):
    return 0.5 * 10 ** -len(text.split(".")[1])


def grid_position(text, index):
    """The index point that a printed number names, to within half its last digit, or None."""
    value, slack = float(text), half_digit(text) * (1 + 1e-9)
    near = [position for position, point in enumerate(index) if abs(point - value) <= slack]
    return near[0] if len(near) == 1 else None


def compare_specify(cell, corner, view, specify):
    rise, fall = view.timing["cell_rise"], view.timing["cell_fall"]
    results = []

    def result(figure, text, missed):
        results.append(Result(cell, corner, figure, text, missed))

    result("specify corner", f"note names {specify.corner}, tt corner {corner}", specify.corner != corner)
    result("specify path", f"({specify.source} => {specify.target}), cell arc ({view.input} => {view.output})",
           (specify.source, specify.target) != (view.input, view.output))

    positions = []
    for axis, text, unit in (("index_1", specify.transition, "ns"), ("index_2", specify.load, "pF")):
        found = {grid_position(text, getattr(table, axis)) for table in (rise, fall)}
        position = found.pop() if len(found) == 1 else None
        positions.append(position)
        points = ", ".join(f"{point:g}" for point in getattr(rise, axis))
        result(f"specify {axis}", f"{text} {unit} " + ("is" if position is not None else "is not") +
               f" a point of cell_rise and cell_fall {axis} ({points})", position is None)
    if None in positions:
        return results

    i, j = positions
    slack = half_digit(specify.rise)
    for figure, printed, table in (("specify rise", specify.rise, rise), ("specify fall", specify.fall, fall)):
        entry = table.at(i, j)
        error = float(printed) - entry
        result(figure, f"Verilog {printed} ns, Liberty {entry:.7g} ns, off by {error:+.2g} ns (limit {slack:g} ns)",
               not abs(error) <= slack * (1 + 1e-9))
    gap = abs(rise.at(i, j) - fall.at(i, j))
    result("specify edges apart", f"cell_rise and cell_fall differ by {gap:.4g} ns (must exceed {2 * slack:g} ns "
           "for a swap to show)", not gap > 2 * slack)
    return results


# runs

@dataclass
class CornerRun:
    corner: Corner
    thresholds: Thresholds
    views: dict
    instances: list
    netlists: list


def plan(corner, cells, extracted, tt_name):
    library = read_library(corner.lib)
    thresholds = library_thresholds(library, corner, corner.lib)
    views, specs, netlists = {}, [], []
    for cell in cells:
        view = cell_view(library, cell, corner.lib)
        netlist = Path(extracted) / f"{cell}.spice"
        ports = subckt_ports(netlist, cell)
        check_ports(ports, view, netlist)
        views[cell] = view
        netlists.append(netlist)
        where = f"{corner.lib}: cell {cell}"
        cell_specs = max_capacitance_instances(view, where)
        if corner.name == tt_name:
            cell_specs = power_instances(view, where) + cell_specs
        specs += [dict(spec, ports=tuple(ports)) for spec in cell_specs]
    instances = [Instance(number=number, **spec) for number, spec in enumerate(specs)]
    return CornerRun(corner, thresholds, views, instances, netlists)


def simulate(run, kit, runs):
    corner = run.corner
    deck, end = deck_text(corner, kit, run.netlists, run.instances, run.thresholds)
    folder = Path(runs) / corner.name
    text = run_ngspice(folder, deck, f"corner {corner.name}")
    expected = {}
    for instance in run.instances:
        for quantity, name in measure_names(instance).items():
            expected[name] = f"{quantity} of {instance.about()}"
    values = read_measurements(text, expected, f"corner {corner.name}, {folder / 'ngspice.log'}")
    return {instance.number: {quantity: values[name] for quantity, name in measure_names(instance).items()}
            for instance in run.instances}, end


def judge(run, values, end):
    corner, vdd = run.corner, run.corner.vdd
    results = []
    for cell, view in run.views.items():
        mine = [instance for instance in run.instances if instance.view is view]

        # internal power by edge, at the middle grid point
        energies = {}
        for instance in mine:
            if instance.role in POWER_TABLES:
                measured = values[instance.number]
                settled(measured, instance, vdd, f"corner {corner.name}")
                energies[instance.role] = internal_energy_pj(measured, instance, vdd, end - LEAD_NS)
        for kind, energy in energies.items():
            table = view.power[kind]
            i, j = middle(table.index_1, kind), middle(table.index_2, kind)
            results.append(compare_power(cell, corner.name, f"{kind}[{i}][{j}]", energy, table.at(i, j)))
        if energies:
            results.append(distinct_edges(cell, corner.name, energies["rise_power"], energies["fall_power"]))

        # max_capacitance
        slowest = {}
        for instance in mine:
            if instance.role.endswith("max_capacitance"):
                slew_ns = values[instance.number]["slew"] * 1e9
                slowest[instance.role] = max(slowest.get(instance.role, 0.0), slew_ns)
        results += compare_max_capacitance(cell, corner.name, view.max_capacitance, view.max_transition,
                                           slowest["at max_capacitance"], slowest["above max_capacitance"])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=PROGRAM, description="second deck for internal power by edge and max_capacitance, and the specify "
        "delays against the tt Liberty")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration (default %(default)s)")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="extracted netlists (default %(default)s)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="run folders (default %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CheckError("PDK_ROOT is not set")
        kit = Path(root)
        corners, cells, verilog = read_config(arguments.config)
        tt = typical(corners)
        runs = [plan(corner, cells, arguments.extracted, tt.name) for corner in corners]

        results = []
        tt_views = next(run.views for run in runs if run.corner is tt)
        for cell in cells:
            path = Path(verilog.format(cell=cell))
            results += compare_specify(cell, tt.name, tt_views[cell], read_specify(path))

        # one ngspice process for each corner
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            futures = [pool.submit(simulate, run, kit, arguments.runs) for run in runs]
        failures = [future.exception() for future in futures if future.exception()]
        if failures:
            raise CheckError(f"\n{PROGRAM}: ".join(map(str, failures)))
        for run, future in zip(runs, futures):
            results += judge(run, *future.result())
    except CheckError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result)
    missed = [result for result in results if result.missed]
    for result in missed:
        print(f"{PROGRAM}: missed: {result}", file=sys.stderr)
    print(f"{PROGRAM}: {len(results) - len(missed)} of {len(results)} comparisons met")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
