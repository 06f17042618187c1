#!/usr/bin/env python3
"""Sizing study: each candidate built, extracted and simulated beside the kit's cells at tt (`make size`)."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches" / "drive"))

import drive  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, ChildFailed  # noqa: E402

import selection as select  # noqa: E402
import sizing_report  # noqa: E402

PROGRAM = "benches/sizing/size.py"
CANDIDATE_LIST = BENCH / "candidates.toml"
BUILD = ROOT / "build" / "sizing"
RUNS = BUILD / "runs"
FIGURES = BUILD / "figures.tsv"
CANDIDATES = BUILD / "candidates.tsv"
COST = BUILD / "cost.tsv"
REPORT = ROOT / "reports" / "sizing.md"
REPORT_FIGURES = ROOT / "reports" / "sizing.tsv"
REPORT_CANDIDATES = ROOT / "reports" / "sizing_candidates.tsv"
SIZING = ROOT / "cells" / "sizing.toml"

GENERATOR = ROOT / "build" / "cmake" / "widedrive"
RULES = ROOT / "tech" / "sky130.rules"
SITE_UM = 0.46
BUILD_TIMEOUT_S = 300
EXTRACT_TIMEOUT_S = 900
# A guard against a hung ngspice only. The kit's extracted buf_16 on buf_8's 77 ns windows took
# more than 900 s of one core on this machine.
SIMULATE_TIMEOUT_S = 3600
REFERENCES = ("kit", "nearest")
KINDS = drive.KINDS

# paths inside a candidate's run folder
SIZING_FILE = "sizing.toml"
CONFIG_FILE = "signoff.toml"
LAYOUT = "build/gds/{cell}.gds"
SCHEMATIC = "views/cdl/{cell}.cdl"
LEF = "views/lef/{cell}.lef"
SITE_LEF = "views/lef/widedrive_site.lef"
EXTRACTED = "build/extracted/{cell}.spice"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


# candidate list

@dataclass(frozen=True)
class StudyCell:
    name: str
    kit: str
    nearest: str
    clock: bool
    output_fingers: int | None
    pair: drive.Pair


@dataclass
class Candidate:
    cell: str
    name: str
    entry: dict


CELL_KEYS = {"name": str, "kit": str, "nearest": str, "clock": bool}
CELL_OPTIONAL = {"output_fingers": int}
STAGE_KEYS = {"fingers": int, "wn": float, "wp": float}
CANDIDATE_KEYS = {"cell": str, "name": str, **STAGE_KEYS, "gate_contacts": str, "strap": str}
CANDIDATE_OPTIONAL = {"nfets": int, "source_tabs": str, "first": dict}
FIRST_OPTIONAL = {"nfets": int}
CHOICES = {"gate_contacts": ("lower", "both"), "strap": ("met1",), "source_tabs": ("none", "met1")}
CANDIDATE_NAME = re.compile(r"[a-z0-9_]+")
KIND_NAMES = {int: "whole number of at least 1", float: "positive number", str: "non-empty string",
              bool: "boolean", dict: "table"}


def checked(table, required, optional, where):
    """The table's values after checking their keys and types."""
    if not isinstance(table, dict):
        raise BenchError(f"{where}: not a table")
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        raise BenchError(f"{where}: unknown key {unknown[0]}")
    for key in required:
        if key not in table:
            raise BenchError(f"{where}: missing key {key}")
    for key, value in table.items():
        kind = required.get(key) or optional[key]
        if kind is int:
            good = isinstance(value, int) and not isinstance(value, bool) and value >= 1
        elif kind is float:
            good = (isinstance(value, (int, float)) and not isinstance(value, bool)
                    and math.isfinite(value) and value > 0)
        elif kind is str:
            good = isinstance(value, str) and bool(value.strip())
        else:
            good = isinstance(value, kind)
        if not good:
            raise BenchError(f"{where}: {key} must be a {KIND_NAMES[kind]}")
        if key in CHOICES and value not in CHOICES[key]:
            raise BenchError(f"{where}: {key} must be one of {', '.join(CHOICES[key])}, not {value!r}")
    return dict(table)


def stage_entry(table, where):
    """A stage with its nfets given, where the list leaves them to the default."""
    stage = {"fingers": table["fingers"], "nfets": table.get("nfets", table["fingers"])}
    stage.update(wn=float(table["wn"]), wp=float(table["wp"]))
    if stage["nfets"] > stage["fingers"]:
        raise BenchError(f"{where}: nfets {stage['nfets']} is more than the {stage['fingers']} fingers")
    return stage


def read_candidate_list(path=CANDIDATE_LIST, pairs=None):
    """The cells and candidates of the study, each entry with every optional key at its value."""
    try:
        data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the candidate list ({error})")
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: unreadable candidate list ({error})")
    extra = sorted(set(data) - {"cell", "candidate"})
    if extra:
        raise BenchError(f"{path}: unknown key {extra[0]}; the list holds [[cell]] and [[candidate]] entries only")
    for key in ("cell", "candidate"):
        if not isinstance(data.get(key), list) or not data[key]:
            raise BenchError(f"{path}: no [[{key}]] entry")
    pairs = {pair.cell: pair for pair in (pairs if pairs is not None else drive.read_cell_list())}

    cells = {}
    for number, table in enumerate(data["cell"], start=1):
        where = f"{path}: cell {number}"
        if isinstance(table, dict) and isinstance(table.get("name"), str):
            where += f" ({table['name']})"
        values = checked(table, CELL_KEYS, CELL_OPTIONAL, where)
        name = values["name"]
        if name in cells:
            raise BenchError(f"{where}: the cell is listed twice")
        pair = pairs.get(name)
        if pair is None:
            raise BenchError(f"{where}: the drive bench's cell list has no pair for it")
        if pair.kit != values["kit"]:
            raise BenchError(f"{where}: kit {values['kit']} is not {pair.kit}, "
                             "the drive bench's kit cell of the same name")
        cells[name] = StudyCell(name, values["kit"], values["nearest"], values["clock"],
                                values.get("output_fingers"), pair)

    candidates = []
    seen = set()
    for number, table in enumerate(data["candidate"], start=1):
        where = f"{path}: candidate {number}"
        if isinstance(table, dict) and isinstance(table.get("cell"), str) and isinstance(table.get("name"), str):
            where += f" ({table['cell']} {table['name']})"
        values = checked(table, CANDIDATE_KEYS, CANDIDATE_OPTIONAL, where)
        cell, name = values["cell"], values["name"]
        if cell not in cells:
            raise BenchError(f"{where}: cell {cell} is not a [[cell]] of the list")
        if not CANDIDATE_NAME.fullmatch(name) or name in REFERENCES:
            raise BenchError(f"{where}: the name must be of a-z, 0-9 and _, and not {' or '.join(REFERENCES)}")
        if (cell, name) in seen:
            raise BenchError(f"{where}: the name is given twice")
        seen.add((cell, name))

        buffer = not cells[cell].pair.inverting
        if buffer != ("first" in values):
            needs = "is a buffer and needs a" if buffer else "is an inverter and takes no"
            raise BenchError(f"{where}: {cell} {needs} first stage")
        entry = stage_entry(values, where)
        entry.update(gate_contacts=values["gate_contacts"], strap=values["strap"],
                     source_tabs=values.get("source_tabs", "none"))
        if buffer:
            first = checked(values["first"], STAGE_KEYS, FIRST_OPTIONAL, f"{where}: first")
            entry["first"] = stage_entry(first, f"{where}: first")
        candidates.append(Candidate(cell, name, entry))

    empty = [cell for cell in cells if not any(candidate.cell == cell for candidate in candidates)]
    if empty:
        raise BenchError(f"{path}: cell {empty[0]} has no candidate")
    return list(cells.values()), candidates


# run folder inputs

def sizing_text(candidate):
    """A sizing file of one entry, written as the report writes cells/sizing.toml."""
    try:
        entry = sizing_report.entry_text(candidate.cell, candidate.entry)
    except sizing_report.ReportError as error:
        raise BenchError(f"{candidate.cell} candidate {candidate.name}: {error}")
    return f"# written by {PROGRAM} run: candidate {candidate.name} of {candidate.cell}\n\n{entry}\n"


def config_text(cell, what):
    return "\n".join([
        f"# written by {PROGRAM} run: {what}",
        "kind = \"cells\"", "kit = \"sky130\"", "", "[library]", f"cells = [\"{cell}\"]",
        f"layout = \"{LAYOUT}\"", f"schematic = \"{SCHEMATIC}\"", f"lef = [\"{LEF}\", \"{SITE_LEF}\"]",
        "parasitics = \"rc\"", f"tap = \"{TAP}\"", ""])


def kit_config_text(cells, what):
    lines = [f"# written by {PROGRAM} run: {what}",
             "kind = \"cells\"", "kit = \"sky130\"", "", "[library]", "cells = []", "parasitics = \"rc\""]
    for cell in cells:
        lines += ["", "[[cell]]", f"name = \"{cell}\"", "parasitics = \"rc\""]
    return "\n".join(lines) + "\n"


# one simulated cell

@dataclass
class Trial:
    cell: str                # our cell being sized
    candidate: str           # candidate name, "kit" or "nearest"
    name: str                # the simulated cell
    entry: dict
    folder: Path
    netlists: dict = field(default_factory=dict)
    error: str = ""
    sites: int | None = None
    area_um2: float | None = None
    pull_down_ua: float | None = None
    pull_up_ua: float | None = None
    figures: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)
    transients: int = 0

    @property
    def where(self):
        return f"{self.cell} candidate {self.candidate}"

    @property
    def reference(self):
        return self.candidate in REFERENCES

    def result(self):
        """The fields of select.Result."""
        failed = bool(self.error)
        return {
            "cell": self.name, "candidate": self.candidate, "entry": self.entry, "error": self.error,
            "sites": None if failed else self.sites, "area_um2": None if failed else self.area_um2,
            "pull_down_ua": None if failed else self.pull_down_ua, "pull_up_ua": None if failed else self.pull_up_ua,
            "extracted": [] if failed else self.figures["extracted"],
            "schematic": [] if failed else self.figures["schematic"]}


def log_tail(log):
    try:
        lines = [line.strip() for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return "no log"
    return lines[-1] if lines else "an empty log"


def one_line(text):
    return " ".join(str(text).split())


def step(trial, name, command, folder, timeout):
    """Runs one step of a trial; its failure becomes the trial's error, named by the step."""
    log = folder / f"{name}.log"
    try:
        trial.cpu[name] = spice.run_child(command, folder, log, trial.where, timeout)
    except ChildFailed as error:
        trial.cpu[name] = error.cpu
        reason = "did not finish" if "did not finish" in str(error) else "failed"
        program = Path(command[0]).name
        trial.error = one_line(f"{name}: {program} {reason} ({log_tail(log)}); see {drive.shown(log)}")
        return False
    return True


def prepare_candidate(trial):
    """Builds the candidate's views and extracts its layout, in its own emptied run folder."""
    folder = trial.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        (folder / SIZING_FILE).write_text(sizing_text(Candidate(trial.cell, trial.candidate, trial.entry)))
    except BenchError as error:
        trial.error = one_line(f"build: {error}")
        return trial
    command = [str(GENERATOR), "build", "--sizing", SIZING_FILE, "--rules", str(RULES), "--root", ".",
               "--views", "views", trial.cell]
    if not step(trial, "build", command, folder, BUILD_TIMEOUT_S):
        return trial
    for view in (LAYOUT, SCHEMATIC, LEF, SITE_LEF):
        if not (folder / view.format(cell=trial.cell)).is_file():
            trial.error = f"build: the generator did not write {view.format(cell=trial.cell)}"
            return trial
    try:
        width, height = drive.lef_size(folder / LEF.format(cell=trial.cell), trial.cell)
    except BenchError as error:
        trial.error = one_line(f"build: {error}")
        return trial
    sites = width / SITE_UM
    if abs(sites - round(sites)) > 1e-6:
        trial.error = f"build: the LEF width {width:g} um is not a whole number of {SITE_UM:g} um sites"
        return trial
    trial.sites, trial.area_um2 = round(sites), width * height

    (folder / CONFIG_FILE).write_text(config_text(trial.cell, f"candidate {trial.candidate} of {trial.cell}"))
    netlist = folder / EXTRACTED.format(cell=trial.cell)
    start = time.time() - 1
    if not step(trial, "extract", ["signoff", "extract", "-j", "1", CONFIG_FILE, trial.cell], folder,
                EXTRACT_TIMEOUT_S):
        return trial
    if not netlist.is_file() or netlist.stat().st_mtime < start:
        trial.error = f"extract: signoff extract did not write {EXTRACTED.format(cell=trial.cell)}"
        return trial
    trial.netlists = {"extracted": netlist, "schematic": folder / SCHEMATIC.format(cell=trial.cell)}
    return trial


def extract_kit(trials, kit):
    """Extracts the kit cells of one of our cells together; a failure stops the study."""
    folder = trials[0].folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells = list(dict.fromkeys(trial.name for trial in trials))
    (folder / CONFIG_FILE).write_text(kit_config_text(cells, f"kit cells of {trials[0].cell}"))
    start = time.time() - 1
    command = ["signoff", "extract", "-j", "1", CONFIG_FILE, *cells]
    cpu = spice.run_child(command, folder, folder / "extract.log", f"{trials[0].cell}, kit cells",
                          EXTRACT_TIMEOUT_S)
    for trial in trials:
        netlist = folder / EXTRACTED.format(cell=trial.name)
        if not netlist.is_file() or netlist.stat().st_mtime < start:
            raise BenchError(f"{trials[0].cell}, kit cells: signoff extract did not write {netlist}")
        trial.netlists = {"extracted": netlist, "schematic": kit / drive.KIT_SCHEMATIC}
    trials[0].cpu["extract"] = cpu
    return trials


# simulation

def simulate(trial, kind, pair, stimulus):
    """Figures of one netlist at every load, with the CPU seconds; ngspice's failure is a ChildFailed."""
    source = trial.netlists[kind]
    ports, text = spice.subckt(source, trial.name)
    folder = spice.spice_folder(trial.folder / kind)
    (folder / "netlist.spice").write_text(f"* {trial.name} from {source}\n" + text)
    (folder / "bench.sp").write_text(drive.bench_deck(trial.name, kind, ports, pair, stimulus, f"{PROGRAM} run"))
    output, cpu = spice.run_ngspice(folder, "bench.sp", f"{trial.where}, {trial.name}, {kind} netlist",
                                    SIMULATE_TIMEOUT_S)
    try:
        values = drive.read_measurements(output, trial.name, kind, stimulus.loads_pf)
        rows = []
        for index, load in enumerate(stimulus.loads_pf):
            where = f"{trial.name}, {kind} netlist, load {load:g} pF"
            figures = drive.instance_figures(values[index], load, stimulus, pair.inverting, where)
            rows.append(dict(figures, load_pf=load, transition_ps=stimulus.transition_ns * 1e3))
    except BenchError as error:
        raise BenchError(f"{trial.where}: {error}")
    return rows, cpu


DEVICE_MODEL = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.IGNORECASE)


def output_devices(text, ports, pin, where):
    """The devices whose drain or source is the output pin, as (type, model, parameters)."""
    if pin.upper() not in (port.upper() for port in ports):
        raise BenchError(f"{where}: no port {pin}")
    lines = []
    for line in text.splitlines()[1:]:
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0].upper() not in "XM" or len(words) < 6:
            raise BenchError(f"{where}: {words[0]} is not a transistor")
        model = DEVICE_MODEL.fullmatch(words[5])
        if not model:
            raise BenchError(f"{where}: {words[0]} is a {words[5]}, not an nfet or pfet of the kit")
        drain, source = words[1].upper(), words[3].upper()
        if pin.upper() in (drain, source):
            devices.append((model.group(1).lower(), words[5], words[6:]))
    for kind in ("n", "p"):
        if not any(device[0] == kind for device in devices):
            raise BenchError(f"{where}: no {kind}fet has its drain or source on {pin}")
    return devices


def saturation_deck(name, devices, stimulus):
    vdd = stimulus.vdd
    lines = [
        f"* written by {PROGRAM} run: saturation currents of the output devices of {name}, "
        f"{spice.CORNER} {stimulus.temperature:g} C, Vgs = Vds = {vdd:g} V",
        f".lib \"{stimulus.models}\" {spice.CORNER}",
        f".temp {stimulus.temperature:g}",
        ".options num_threads=1",
        "",
    ]
    # Each device has a source of its own, so the devices do not share a node.
    for index, (kind, model, parameters) in enumerate(devices):
        node = f"bias{index}"
        pins = f"{node} {node} 0 0" if kind == "n" else f"0 0 {node} {node}"
        lines += [f"vsat{index} {node} 0 {vdd:g}", f"xsat{index} {pins} {model} {' '.join(parameters)}"]
    lines += ["", ".control", "set num_threads=1", "op"]
    for index in range(len(devices)):
        lines += [f"let isat_{index} = -i(vsat{index})", f"echo \"isat_{index} = $&isat_{index}\""]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


CURRENT_LINE = re.compile(rf"\s*(isat_\d+)\s*=\s*({drive.NUMBER})\s*")


def read_currents(text, count, where):
    """The current of each device in A, by index; anything amiss stops."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if re.match(r"\s*isat_\d+\b", line):
            value = CURRENT_LINE.fullmatch(line)
            if not value:
                raise BenchError(f"{where}: garbled current (output line {number}: {line.strip()})")
            name = value.group(1)
            if name in found or int(name[5:]) >= count:
                raise BenchError(f"{where}: current {name} is printed twice or is not of the deck "
                                 f"(output line {number})")
            found[name] = float(value.group(2))
        elif spice.FATAL.search(line):
            raise BenchError(f"{where}: ngspice error on output line {number}: {line.strip()}")
    currents = []
    for index in range(count):
        if f"isat_{index}" not in found:
            raise BenchError(f"{where}: ngspice printed no value for current isat_{index}")
        if not found[f"isat_{index}"] > 0:
            raise BenchError(f"{where}: current isat_{index} is {found[f'isat_{index}']:g} A, not positive")
        currents.append(found[f"isat_{index}"])
    return currents


def saturation(trial, pair, stimulus):
    """Pull-down and pull-up currents in uA of the schematic's output devices, with the CPU seconds."""
    where = f"{trial.where}: {trial.name}, saturation deck"
    ports, text = spice.subckt(trial.netlists["schematic"], trial.name)
    devices = output_devices(text, ports, pair.output, where)
    folder = spice.spice_folder(trial.folder / "saturation")
    (folder / "saturation.sp").write_text(saturation_deck(trial.name, devices, stimulus))
    output, cpu = spice.run_ngspice(folder, "saturation.sp", where)
    currents = read_currents(output, len(devices), where)
    totals = {kind: 1e6 * sum(current for (device, *_), current in zip(devices, currents) if device == kind)
              for kind in ("n", "p")}
    return (totals["n"], totals["p"]), cpu


# parallel steps

class NotStarted(Exception):
    pass


def run_pool(tasks, jobs):
    """Runs the callables with at most jobs at once. A BenchError leaves the waiting ones unstarted and is
    raised when the running ones have ended."""
    stop = threading.Event()

    def guard(task):
        if stop.is_set():
            raise NotStarted()
        try:
            return task()
        except BenchError:
            stop.set()
            raise

    results = [None] * len(tasks)
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        futures = {pool.submit(guard, task): number for number, task in enumerate(tasks)}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except NotStarted:
                pass
            except BenchError as error:
                failures.append((futures[future], str(error)))
    if failures:
        raise BenchError("\n".join(message for number, message in sorted(failures)))
    return results


def simulate_all(trials, cells, stimuli, jobs):
    """Both netlists and the saturation deck of every trial that was built; a failed ngspice run
    fails a candidate and stops the study on a kit cell. The kit and nearest cells drive the kit cell's
    loads, and a candidate those times the pair's load_scale."""
    tasks, owners = [], []
    for trial in trials:
        if trial.error:
            continue
        pair = cells[trial.cell].pair
        stimulus = stimuli[trial.cell]["kit" if trial.reference else "ours"]
        for kind in KINDS:
            tasks.append(lambda trial=trial, kind=kind, pair=pair, stimulus=stimulus:
                         guarded(trial, lambda: simulate(trial, kind, pair, stimulus)))
            owners.append((trial, kind))
        tasks.append(lambda trial=trial, pair=pair, stimulus=stimulus:
                     guarded(trial, lambda: saturation(trial, pair, stimulus)))
        owners.append((trial, "saturation"))

    print(f"simulating {len(tasks)} decks under {RUNS.relative_to(ROOT)} with {jobs} at once", flush=True)
    for (trial, kind), (value, cpu, error) in zip(owners, run_pool(tasks, jobs)):
        trial.cpu[kind] = cpu
        if kind in KINDS:
            trial.transients += 1
        if error:
            trial.error = trial.error or error
        elif kind == "saturation":
            trial.pull_down_ua, trial.pull_up_ua = value
        else:
            trial.figures[kind] = value


def guarded(trial, work):
    """(value, CPU seconds, error): ngspice's failure is the candidate's error, or stops the study on a kit cell."""
    try:
        value, cpu = work()
    except ChildFailed as error:
        if trial.reference:
            raise BenchError(f"{trial.where}: {error}")
        return None, error.cpu, one_line(f"simulate: {error}")
    return value, cpu, ""


def study_trials(cells, candidates):
    trials = []
    for cell in cells:
        for candidate in candidates:
            if candidate.cell == cell.name:
                trials.append(Trial(cell.name, candidate.name, cell.name, candidate.entry,
                                    RUNS / cell.name / candidate.name))
        trials.append(Trial(cell.name, "kit", cell.kit, {}, RUNS / cell.name / "kit"))
        trials.append(Trial(cell.name, "nearest", cell.nearest, {}, RUNS / cell.name / "nearest"))
    return trials


def run(list_path, chosen_cells, chosen_candidates, jobs):
    cells, candidates = read_candidate_list(list_path)
    cells = select_cells(cells, chosen_cells)
    candidates = select_candidates(cells, candidates, chosen_candidates)
    kit = drive.kit_root()
    models = kit / drive.MODELS
    if not models.is_file():
        raise BenchError(f"{models}: no such model file")
    if not GENERATOR.is_file():
        raise BenchError(f"{GENERATOR} does not exist; run `make fresh` first")
    identity = drive.run_identity((REPORT, REPORT_FIGURES, REPORT_CANDIDATES, SIZING))
    stimuli = {cell.name: drive.pair_stimuli(cell.pair, drive.kit_tables(kit / drive.LIBERTY, cell.kit), models)
               for cell in cells}
    by_name = {cell.name: cell for cell in cells}
    started = time.monotonic()

    trials = study_trials(cells, candidates)
    tasks = []
    for cell in cells:
        references = [trial for trial in trials if trial.cell == cell.name and trial.reference]
        # A nearest cell that is the kit cell itself runs once, as the kit.
        extracted = references[:1] if cell.nearest == cell.kit else references
        tasks.append(lambda extracted=extracted: extract_kit(extracted, kit))
    tasks += [lambda trial=trial: prepare_candidate(trial) for trial in trials if not trial.reference]
    print(f"building and extracting {len(candidates)} candidates of {len(cells)} cells under "
          f"{RUNS.relative_to(ROOT)} with {jobs} at once", flush=True)
    run_pool(tasks, jobs)

    same = [trial for trial in trials if trial.candidate == "nearest" and trial.name == by_name[trial.cell].kit]
    simulate_all([trial for trial in trials if trial not in same], by_name, stimuli, jobs)
    for trial in same:
        kit_trial = next(other for other in trials if other.cell == trial.cell and other.candidate == "kit")
        trial.netlists, trial.figures = kit_trial.netlists, kit_trial.figures
        trial.pull_down_ua, trial.pull_up_ua = kit_trial.pull_down_ua, kit_trial.pull_up_ua

    study = [(trial.cell, trial.result()) for trial in trials]
    verdicts = {(trial.cell, trial.candidate): run_verdict(trial.result()) for trial in trials}
    writer = f"{PROGRAM} run"
    write_figures(FIGURES, writer, identity, study)
    write_candidates(CANDIDATES, writer, identity, study, verdicts)
    write_cost(COST, writer, identity, trials)
    failed = [trial for trial in trials if trial.error]
    for trial in failed:
        print(f"{trial.where}: {trial.error}")
    print(f"{len(trials) - len(failed)} of {len(trials)} cells simulated in {time.monotonic() - started:.0f} s; "
          f"wrote {FIGURES.relative_to(ROOT)}, {CANDIDATES.relative_to(ROOT)} and {COST.relative_to(ROOT)}")


def select_cells(cells, names):
    if not names:
        return cells
    known = {cell.name: cell for cell in cells}
    for name in names:
        if name not in known:
            raise BenchError(f"cell {name} is not in the candidate list")
    return [cell for cell in cells if cell.name in names]


def select_candidates(cells, candidates, names):
    candidates = [candidate for candidate in candidates if any(candidate.cell == cell.name for cell in cells)]
    if not names:
        return candidates
    for name in names:
        if not any(candidate.name == name for candidate in candidates):
            raise BenchError(f"no candidate {name} among those of {', '.join(cell.name for cell in cells)}")
    return [candidate for candidate in candidates if candidate.name in names]


def run_verdict(result):
    if result["candidate"] in REFERENCES:
        return "reference", ""
    if result["error"]:
        return "failed", result["error"]
    return "-", ""


# tables

class TableError(BenchError):
    pass


FIGURE_TEXT = ("cell", "candidate", "name", "netlist")
FIGURE_NUMBERS = (
    "transition_ps", "load_pf", "tplh_ps", "tphl_ps", "rise_ps", "fall_ps", "cin_rise_ff", "cin_fall_ff",
    "cin_ramp_rise_ff", "cin_ramp_fall_ff", "energy_rise_fj", "energy_fall_fj")
FIGURE_FIELDS = FIGURE_TEXT + FIGURE_NUMBERS
STAGE_FIELDS = ("fingers", "nfets", "wn", "wp")
CANDIDATE_FIELDS = (
    "cell", "candidate", "name", *STAGE_FIELDS, *(f"first_{key}" for key in STAGE_FIELDS),
    "gate_contacts", "strap", "source_tabs", "sites", "area_um2", "pull_down_ua", "pull_up_ua", "verdict", "reason")
VERDICTS = ("chosen", "kept", "refused", "failed", "reference", "-")
COST_STEPS = ("build", "extract", "extracted", "schematic", "saturation")
COST_FIELDS = ("cell", "candidate", "name", "transients", *(f"{name}_cpu_s" for name in COST_STEPS), "cpu_s")
FIRST_LINE = re.compile(r"# written by (.+?); run: (.+)")
EMPTY = "-"


def fields_of(result):
    if isinstance(result, dict):
        return result
    return {name: getattr(result, name) for name in (
        "cell", "candidate", "entry", "error", "sites", "area_um2", "pull_down_ua", "pull_up_ua",
        "extracted", "schematic")}


def table_number(value):
    return EMPTY if value is None else f"{value:.7g}"


def stage_fields(stage):
    if not stage:
        return [EMPTY] * len(STAGE_FIELDS)
    return [str(stage["fingers"]), str(stage["nfets"]), table_number(stage["wn"]), table_number(stage["wp"])]


def write_lines(path, writer, identity, fields, rows):
    lines = [f"# written by {writer}; run: {identity}", "\t".join(fields)]
    for row in rows:
        if any("\t" in text or "\n" in text for text in row):
            raise TableError(f"{path}: a field holds a tab or a line break: {row}")
        lines.append("\t".join(row))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def write_figures(path, writer, identity, study):
    rows = []
    for cell, result in study:
        result = fields_of(result)
        for netlist in KINDS:
            for figures in result[netlist]:
                rows.append([cell, result["candidate"], result["cell"], netlist]
                            + [table_number(figures[name]) for name in FIGURE_NUMBERS])
    write_lines(path, writer, identity, FIGURE_FIELDS, rows)


def write_candidates(path, writer, identity, study, verdicts):
    """verdicts: (cell, candidate) to (verdict, reason)."""
    rows = []
    for cell, result in study:
        result = fields_of(result)
        entry = result["entry"]
        verdict, reason = verdicts[(cell, result["candidate"])]
        sizing = stage_fields(entry) + stage_fields(entry.get("first"))
        sizing += [entry.get(key, EMPTY) for key in ("gate_contacts", "strap", "source_tabs")]
        rows.append([cell, result["candidate"], result["cell"], *sizing,
                     EMPTY if result["sites"] is None else str(result["sites"]), table_number(result["area_um2"]),
                     table_number(result["pull_down_ua"]), table_number(result["pull_up_ua"]), verdict,
                     one_line(reason) or EMPTY])
    write_lines(path, writer, identity, CANDIDATE_FIELDS, rows)


def write_cost(path, writer, identity, trials):
    rows = []
    totals = {name: 0.0 for name in COST_STEPS}
    transients = 0
    for trial in trials:
        seconds = [trial.cpu.get(name) for name in COST_STEPS]
        for name, value in zip(COST_STEPS, seconds):
            totals[name] += value or 0.0
        transients += trial.transients
        rows.append([trial.cell, trial.candidate, trial.name, str(trial.transients),
                     *(EMPTY if value is None else f"{value:.2f}" for value in seconds),
                     f"{sum(value or 0.0 for value in seconds):.2f}"])
    rows.append(["total", EMPTY, EMPTY, str(transients), *(f"{totals[name]:.2f}" for name in COST_STEPS),
                 f"{sum(totals.values()):.2f}"])
    write_lines(path, writer, identity, COST_FIELDS, rows)


def read_rows(path, fields, what):
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read the {what} ({error})")
    first = FIRST_LINE.fullmatch(lines[0]) if lines else None
    if not first:
        raise TableError(f"{path}:1: the first line does not name its writer and run")
    if len(lines) < 2 or lines[1].split("\t") != list(fields):
        raise TableError(f"{path}:2: the header is not {' '.join(fields)}")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        values = line.split("\t")
        if len(values) != len(fields):
            raise TableError(f"{path}:{line_number}: {len(values)} fields, not {len(fields)}")
        if any(not value for value in values):
            raise TableError(f"{path}:{line_number}: an empty field")
        rows.append((line_number, dict(zip(fields, values))))
    if not rows:
        raise TableError(f"{path}: no rows")
    return first.group(2), rows


def parse_number(text, path, line, name, optional=False):
    if optional and text == EMPTY:
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TableError(f"{path}:{line}: {name} {text!r} is not a number")
    return value


def parse_whole(text, path, line, name, optional=False):
    if optional and text == EMPTY:
        return None
    if not re.fullmatch(r"\d+", text):
        raise TableError(f"{path}:{line}: {name} {text!r} is not a whole number")
    return int(text)


def entry_of(row, path, line):
    """The sizing entry of a candidate row, {} for a kit cell's."""
    sizing = [row[key] for key in CANDIDATE_FIELDS[3:14]]
    if row["candidate"] in REFERENCES:
        if any(value != EMPTY for value in sizing):
            raise TableError(f"{path}:{line}: a kit cell's row gives a sizing")
        return {}
    entry = {"fingers": parse_whole(row["fingers"], path, line, "fingers"),
             "nfets": parse_whole(row["nfets"], path, line, "nfets"),
             "wn": parse_number(row["wn"], path, line, "wn"), "wp": parse_number(row["wp"], path, line, "wp")}
    for key in ("gate_contacts", "strap", "source_tabs"):
        if row[key] not in CHOICES[key]:
            raise TableError(f"{path}:{line}: {key} {row[key]!r} is not one of {', '.join(CHOICES[key])}")
        entry[key] = row[key]
    first = [row[f"first_{key}"] for key in STAGE_FIELDS]
    if any(value != EMPTY for value in first):
        entry["first"] = {
            "fingers": parse_whole(first[0], path, line, "first_fingers"),
            "nfets": parse_whole(first[1], path, line, "first_nfets"),
            "wn": parse_number(first[2], path, line, "first_wn"),
            "wp": parse_number(first[3], path, line, "first_wp")}
    return entry


def read_candidate_rows(path):
    identity, rows = read_rows(path, CANDIDATE_FIELDS, "candidate table")
    study, verdicts = [], {}
    for line, row in rows:
        key = (row["cell"], row["candidate"])
        if key in verdicts:
            raise TableError(f"{path}:{line}: {row['cell']} candidate {row['candidate']} is given twice")
        verdict, reason = row["verdict"], "" if row["reason"] == EMPTY else row["reason"]
        if verdict not in VERDICTS or (verdict == "reference") != (row["candidate"] in REFERENCES):
            raise TableError(f"{path}:{line}: verdict {verdict!r} for candidate {row['candidate']}")
        if verdict == "failed" and not reason:
            raise TableError(f"{path}:{line}: a failed candidate without its error")
        failed = verdict == "failed"
        values = {name: parse_number(row[name], path, line, name, optional=True)
                  for name in ("area_um2", "pull_down_ua", "pull_up_ua")}
        sites = parse_whole(row["sites"], path, line, "sites", optional=True)
        if failed != (values["pull_down_ua"] is None) or failed != (values["pull_up_ua"] is None):
            raise TableError(f"{path}:{line}: the saturation currents must be given exactly where the cell ran")
        # A kit cell's area comes from the kit's LEF when the report is written.
        reference = row["candidate"] in REFERENCES
        ran = not failed and not reference
        if (sites is None) != (not ran) or (values["area_um2"] is None and ran) or (
                values["area_um2"] is not None and not ran and not reference):
            raise TableError(f"{path}:{line}: sites and area must be given exactly for the candidates that ran")
        verdicts[key] = (verdict, reason)
        study.append((row["cell"], {
            "cell": row["name"], "candidate": row["candidate"], "entry": entry_of(row, path, line),
            "error": reason if failed else "", "sites": sites, **values, "extracted": [], "schematic": []}))
    return identity, study, verdicts


def read_study(figures_path, candidates_path):
    """(run, [(our cell, Result fields)], verdicts) from the figure and candidate tables of one run."""
    identity, study, verdicts = read_candidate_rows(candidates_path)
    figure_run, rows = read_rows(figures_path, FIGURE_FIELDS, "figure table")
    if figure_run != identity:
        raise TableError(f"{figures_path} is of the run {figure_run}, and {candidates_path} of {identity}")
    results = {(cell, result["candidate"]): result for cell, result in study}
    for line, row in rows:
        result = results.get((row["cell"], row["candidate"]))
        if result is None or result["cell"] != row["name"]:
            raise TableError(f"{figures_path}:{line}: {row['cell']} candidate {row['candidate']} ({row['name']}) "
                             f"is not in {candidates_path}")
        if row["netlist"] not in KINDS:
            raise TableError(f"{figures_path}:{line}: unknown netlist {row['netlist']!r}")
        result[row["netlist"]].append(
            {name: parse_number(row[name], figures_path, line, name) for name in FIGURE_NUMBERS})

    for (cell, candidate), result in results.items():
        where = f"{figures_path}: {cell} candidate {candidate}"
        extracted, schematic = result["extracted"], result["schematic"]
        if result["error"]:
            if extracted or schematic:
                raise TableError(f"{where} failed and has figures")
            continue
        loads = [row["load_pf"] for row in extracted]
        if not loads or loads != [row["load_pf"] for row in schematic]:
            raise TableError(f"{where}: the extracted and schematic figures are not at the same loads")
        if len({row["transition_ps"] for row in extracted + schematic}) != 1:
            raise TableError(f"{where}: more than one input transition")
    return identity, study, verdicts


def read_cost(path):
    """(run, {cell: {"candidates", "transients", "cpu_s"}}, total) from the cost table."""
    identity, rows = read_rows(path, COST_FIELDS, "cost table")
    cells, total = {}, None
    for line, row in rows:
        transients = parse_whole(row["transients"], path, line, "transients")
        seconds = parse_number(row["cpu_s"], path, line, "cpu_s")
        for name in COST_STEPS:
            parse_number(row[f"{name}_cpu_s"], path, line, f"{name}_cpu_s", optional=True)
        if row["cell"] == "total":
            if total is not None or line != rows[-1][0]:
                raise TableError(f"{path}:{line}: the total must be the last row, and only once")
            total = {"candidates": sum(cell["candidates"] for cell in cells.values()),
                     "transients": transients, "cpu_s": seconds}
            continue
        cell = cells.setdefault(row["cell"], {"candidates": 0, "transients": 0, "cpu_s": 0.0})
        cell["candidates"] += row["candidate"] not in REFERENCES
        cell["transients"] += transients
        cell["cpu_s"] += seconds
    if total is None:
        raise TableError(f"{path}: no total row")
    if total["transients"] != sum(cell["transients"] for cell in cells.values()) or not math.isclose(
            total["cpu_s"], sum(cell["cpu_s"] for cell in cells.values()), rel_tol=1e-3, abs_tol=0.05):
        raise TableError(f"{path}: the total is not the sum of the rows")
    return identity, cells, total


# report

def check_complete(cells, candidates, study):
    """The tables must hold exactly the list's candidates with their entries, and both kit cells of each cell."""
    listed = {(candidate.cell, candidate.name): candidate.entry for candidate in candidates}
    for cell in cells:
        for reference in REFERENCES:
            listed[(cell.name, reference)] = {}
    found = {(cell, result["candidate"]): result["entry"] for cell, result in study}
    for key, entry in listed.items():
        if key not in found:
            raise BenchError(f"{CANDIDATES} has no row of {key[0]} candidate {key[1]}; run the whole study")
        if found[key] != entry:
            raise BenchError(f"{key[0]} candidate {key[1]} differs from the candidate list; run the study again")
    extra = sorted(set(found) - set(listed))
    if extra:
        raise BenchError(f"{CANDIDATES} holds {extra[0][0]} candidate {extra[0][1]}, which the list does not")


def render(list_path):
    cells, candidates = read_candidate_list(list_path)
    identity, study, _ = read_study(FIGURES, CANDIDATES)
    cost_run, cost, total = read_cost(COST)
    if cost_run != identity:
        raise BenchError(f"{COST} is of the run {cost_run}, and {CANDIDATES} of {identity}")
    check_complete(cells, candidates, study)

    rules = [select.Rule(cell.name, cell.kit, cell.nearest, cell.clock, cell.output_fingers, cell.pair.load_scale)
             for cell in cells]
    results = {cell.name: [select.Result(**fields) for owner, fields in study if owner == cell.name]
               for cell in cells}
    kit_lef = drive.kit_root() / drive.KIT_LEF
    for result in (result for own in results.values() for result in own if result.candidate in REFERENCES):
        result.area_um2 = drive.lef_area(kit_lef, result.cell)
    choices, verdicts = {}, {}
    for rule in rules:
        own = results[rule.cell]
        kit = next(result for result in own if result.candidate == "kit")
        trials = [result for result in own if result.candidate not in REFERENCES]
        choice = choices[rule.cell] = select.choose(rule, trials, kit)
        for result in own:
            verdicts[(rule.cell, result.candidate)] = (
                ("reference", "") if result.candidate in REFERENCES else select.verdict(choice, result))

    writer = f"{PROGRAM} report"
    cost["total"] = total
    REPORT.write_text(sizing_report.markdown(identity, rules, results, choices, cost))
    REPORT_FIGURES.write_text(FIGURES.read_text())
    write_candidates(REPORT_CANDIDATES, writer, identity,
                     [(cell.name, result) for cell in cells for result in results[cell.name]], verdicts)
    SIZING.write_text(sizing_report.sizing_toml(identity, choices, rules, SIZING.read_text()))
    written = (REPORT, REPORT_FIGURES, REPORT_CANDIDATES, SIZING)
    print(f"wrote {', '.join(str(path.relative_to(ROOT)) for path in written)}")


def names(text):
    return [name for name in text.split(",") if name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="sizing study of our cells beside the kit's")
    parser.add_argument("step", choices=["run", "report"])
    parser.add_argument("--list", type=Path, default=CANDIDATE_LIST, help="the candidate list (default %(default)s)")
    parser.add_argument("--cells", type=names, default=[], help="run only these cells, separated by commas")
    parser.add_argument("--candidates", type=names, default=[], help="run only these candidates of the cells")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="child processes at once (default %(default)s)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        if arguments.step == "run":
            run(arguments.list, arguments.cells, arguments.candidates, arguments.jobs)
        else:
            render(arguments.list)
    except BenchError as error:
        print(f"{PROGRAM} {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
