#!/usr/bin/env python3
"""The sizing study's chosen candidates against cells/sizing.toml and the tt Liberty."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty  # noqa: E402

PROGRAM = "sizing_liberty"

TIMING_LIMIT = 0.02
CAPACITANCE_LIMIT = 0.10
ENERGY_LIMIT = 0.10
ENERGY_FLOOR_FJ = 0.5

# The study writes 7 significant digits, so a grid point or a width read back from its tables
# is equal to the Liberty's or the sizing file's within this.
SAME = 1e-6

INPUT = "A"

FIGURES = ("transition_ps", "load_pf", "tplh_ps", "tphl_ps", "rise_ps", "fall_ps",
           "cin_ramp_rise_ff", "cin_ramp_fall_ff", "energy_rise_fj", "energy_fall_fj")
FIGURE_COLUMNS = ("cell", "candidate", "netlist") + FIGURES
NETLISTS = ("extracted", "schematic")

ENTRY_COLUMNS = ("cell", "candidate", "fingers", "nfets", "wn", "wp", "first_fingers", "first_nfets",
                 "first_wn", "first_wp", "gate_contacts", "strap", "source_tabs", "verdict")
VERDICTS = ("chosen", "kept", "refused", "failed", "reference")

STAGE_KEYS = ("fingers", "nfets", "wn", "wp")
CELL_KEYS = STAGE_KEYS + ("gate_contacts", "strap", "source_tabs", "first")
WORDS = ("gate_contacts", "strap", "source_tabs")
FIELDS = STAGE_KEYS + tuple(f"first_{key}" for key in STAGE_KEYS) + WORDS

TIMING = (("tplh_ps", "cell_rise"), ("tphl_ps", "cell_fall"),
          ("rise_ps", "rise_transition"), ("fall_ps", "fall_transition"))
CAPACITANCE = (("cin_ramp_rise_ff", "rise_capacitance"), ("cin_ramp_fall_ff", "fall_capacitance"))
ENERGY = (("energy_rise_fj", "rise_power"), ("energy_fall_fj", "fall_power"))


class CheckError(Exception):
    pass


def same(a, b):
    return math.isclose(a, b, rel_tol=SAME, abs_tol=0.0)


# tables of the study

def read_table(path, columns):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read ({error})")
    if not lines or not lines[0].startswith("# written by "):
        raise CheckError(f"{path}: the first line does not name the command that wrote the table")
    if len(lines) < 2:
        raise CheckError(f"{path}: no header line")
    header = lines[1].split("\t")
    for column in columns:
        if column not in header:
            raise CheckError(f"{path}: no column {column}")
    repeated = sorted({column for column in header if header.count(column) > 1})
    if repeated:
        raise CheckError(f"{path}: column {repeated[0]} appears twice")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split("\t")
        if len(fields) != len(header):
            raise CheckError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        rows.append((f"{path}:{number}", dict(zip(header, fields))))
    return rows


def number(text, column, where):
    value = liberty.finite(text.strip())
    if value is None:
        raise CheckError(f"{where}: {column} {text!r} is not a number")
    return value


def count(text, column, where):
    value = number(text, column, where)
    if not value.is_integer() or value < 1:
        raise CheckError(f"{where}: {column} {text!r} is not a whole number of fingers")
    return int(value)


@dataclass
class Row:
    where: str
    cell: str
    candidate: str
    netlist: str
    figures: dict


def figure_rows(path):
    rows = []
    for where, fields in read_table(path, FIGURE_COLUMNS):
        if fields["netlist"] not in NETLISTS:
            raise CheckError(f"{where}: netlist {fields['netlist']!r} is neither extracted nor schematic")
        figures = {column: number(fields[column], column, where) for column in FIGURES}
        rows.append(Row(where, fields["cell"], fields["candidate"], fields["netlist"], figures))
    return rows


def entry_rows(path):
    rows = read_table(path, ENTRY_COLUMNS)
    for where, fields in rows:
        if fields["verdict"] not in VERDICTS:
            raise CheckError(f"{where}: verdict {fields['verdict']!r} is not one of {', '.join(VERDICTS)}")
    return rows


def study_entry(fields, where):
    def given(column):
        return fields[column] != "-"

    entry = {"fingers": count(fields["fingers"], "fingers", where)}
    entry["nfets"] = count(fields["nfets"], "nfets", where) if given("nfets") else entry["fingers"]
    entry["wn"] = number(fields["wn"], "wn", where)
    entry["wp"] = number(fields["wp"], "wp", where)

    first = [f"first_{key}" for key in STAGE_KEYS]
    if not any(given(column) for column in first):
        entry.update(dict.fromkeys(first))
    else:
        entry["first_fingers"] = count(fields["first_fingers"], "first_fingers", where)
        entry["first_nfets"] = (count(fields["first_nfets"], "first_nfets", where) if given("first_nfets")
                                else entry["first_fingers"])
        entry["first_wn"] = number(fields["first_wn"], "first_wn", where)
        entry["first_wp"] = number(fields["first_wp"], "first_wp", where)

    for word in WORDS:
        if not given(word) and word != "source_tabs":
            raise CheckError(f"{where}: {word} is empty")
        entry[word] = fields[word] if given(word) else "none"
    return entry


# sizing file

def read_sizing(path):
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: cannot read ({error})")
    entries = {}
    for cell, table in document.items():
        if not isinstance(table, dict):
            raise CheckError(f"{path}: {cell} is not a cell table")
        entries[cell] = sizing_entry(table, f"{path}: {cell}")
    if not entries:
        raise CheckError(f"{path}: no cells")
    return entries


def stage(table, keys, where):
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise CheckError(f"{where}: key {unknown[0]} is not one this check compares")
    for key in ("fingers", "wn", "wp"):
        if key not in table:
            raise CheckError(f"{where}: no {key}")
    values = {}
    for key in ("fingers", "nfets"):
        value = table.get(key, table["fingers"])
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise CheckError(f"{where}: {key} {value!r} is not a whole number of fingers")
        values[key] = value
    for key in ("wn", "wp"):
        value = table[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise CheckError(f"{where}: {key} {value!r} is not a number")
        values[key] = float(value)
    return values


def sizing_entry(table, where):
    entry = stage(table, CELL_KEYS, where)
    if "first" in table:
        if not isinstance(table["first"], dict):
            raise CheckError(f"{where}: first is not a table")
        first = stage(table["first"], STAGE_KEYS, f"{where}.first")
        entry.update({f"first_{key}": value for key, value in first.items()})
    else:
        entry.update({f"first_{key}": None for key in STAGE_KEYS})
    for word in WORDS:
        value = table.get(word, "none" if word == "source_tabs" else None)
        if not isinstance(value, str):
            raise CheckError(f"{where}: {word} {value!r} is not a word")
        entry[word] = value
    return entry


def equal(a, b):
    if a is None or b is None or isinstance(a, str) or isinstance(b, str):
        return a == b
    return same(a, b)


def shown(value):
    return "absent" if value is None else f"{value:g}" if isinstance(value, float) else str(value)


# Liberty

def check_units(library, path):
    for key, expected in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1mA")):
        found = library.simple.get(key)
        if found is None:
            raise CheckError(f"{path}: the library has no {key}")
        if found.replace(" ", "") != expected:
            raise CheckError(f"{path}: {key} is {found!r}, and this check reads {expected!r}")
    load = library.complex.get("capacitive_load_unit")
    if (not load or len(load[0]) != 2 or liberty.finite(load[0][0].strip()) != 1.0
            or load[0][1].strip().lower() != "pf"):
        raise CheckError(f"{path}: capacitive_load_unit is not (1, pf)")


@dataclass
class CellTables:
    rise_capacitance: float
    fall_capacitance: float
    tables: dict
    transitions: list
    loads: list


def cell_tables(library, cell, path):
    where = f"{path}: cell {cell}"
    found = library.children("cell", cell)
    if len(found) != 1:
        raise CheckError(f"{where}: the Liberty has {len(found)} cells of this name, not one")
    pins = found[0].children("pin")
    try:
        inputs = [pin for pin in pins if pin.name() == INPUT]
        if len(inputs) != 1 or inputs[0].simple.get("direction") != "input":
            raise CheckError(f"{where}: no input pin {INPUT}")
        capacitance = {key: inputs[0].number(key) for key in ("rise_capacitance", "fall_capacitance")}

        arcs = [(pin, timing) for pin in pins for timing in pin.children("timing")]
        if len(arcs) != 1:
            raise CheckError(f"{where}: {len(arcs)} timing arcs, not one")
        output, timing = arcs[0]
        if timing.simple.get("related_pin") != INPUT or output.simple.get("direction") != "output":
            raise CheckError(f"{where}: the timing arc is not from {INPUT} to an output pin")
        power = [group for group in output.children("internal_power") if group.simple.get("related_pin") == INPUT]
        if len(power) != 1:
            raise CheckError(f"{where}: pin {output.name()} has {len(power)} internal_power groups of related_pin "
                             f"{INPUT}, not one")

        tables = {kind: liberty.Table(timing.child(kind)) for _, kind in TIMING}
        tables.update({kind: liberty.Table(power[0].child(kind)) for _, kind in ENERGY})
    except liberty.LibertyError as error:
        raise CheckError(f"{where}: {error}")

    grid = tables["cell_rise"]
    for kind, table in tables.items():
        for axis in ("index_1", "index_2"):
            points = getattr(table, axis)
            if len(points) % 2 == 0:
                raise CheckError(f"{where}: {axis} of {kind} has {len(points)} points and no middle point")
            reference = getattr(grid, axis)
            if len(points) != len(reference) or not all(map(same, points, reference)):
                raise CheckError(f"{where}: {axis} of {kind} is not that of cell_rise")
    return CellTables(capacitance["rise_capacitance"], capacitance["fall_capacitance"], tables,
                      grid.index_1, grid.index_2)


# comparisons

@dataclass
class Comparison:
    cell: str
    candidate: str
    figure: str
    text: str
    met: bool

    def __str__(self):
        return f"{self.cell} {self.candidate} {self.figure}: {self.text}"

    def line(self):
        return str(self) + ("" if self.met else "  FAIL")


def percent(ratio, limit):
    # A figure that rounds to the limit gets more decimals, so that 2.004% is not printed as a
    # 2.00% that seems to pass.
    if not math.isfinite(ratio):
        return "no ratio"
    for digits in range(2, 8):
        text = f"{100 * ratio:+.{digits}f}"
        if abs(float(text)) != 100 * limit:
            return text + "%"
    return text + "%"


def against_liberty(study, reference, unit, limit):
    difference = study - reference
    ratio = difference / abs(reference) if reference else math.inf
    met = abs(ratio) <= limit
    return (f"{study:.7g} {unit} against {reference:.7g} {unit}, {difference:+.4g} {unit} "
            f"({percent(ratio, limit)}, limit {100 * limit:g}%)"), met


def energy_against_liberty(study, reference):
    difference = study - reference
    larger = max(abs(study), abs(reference))
    ratio = difference / larger if larger else 0.0
    met = abs(ratio) <= ENERGY_LIMIT or abs(difference) <= ENERGY_FLOOR_FJ
    return (f"{study:.7g} fJ against {reference:.7g} fJ, {difference:+.4g} fJ ({percent(ratio, ENERGY_LIMIT)} "
            f"of the larger, limit {100 * ENERGY_LIMIT:g}% or {ENERGY_FLOOR_FJ:g} fJ)"), met


def one_row(rows, transition_ns, load_pf, what):
    found = [row for row in rows
             if same(row.figures["transition_ps"], 1000 * transition_ns) and same(row.figures["load_pf"], load_pf)]
    point = f"{1000 * transition_ns:.7g} ps and {load_pf:.7g} pF"
    if len(found) != 1:
        raise CheckError(f"{len(found)} extracted rows at {what} ({point}), not one")
    return found[0], point


def compare_figures(cell, candidate, rows, tables):
    i, j = len(tables.transitions) // 2, len(tables.loads) // 2
    middle, point = one_row(rows, tables.transitions[i], tables.loads[j], "the Liberty's middle grid point")
    comparisons = []
    for column, kind in TIMING:
        text, met = against_liberty(middle.figures[column], 1000 * tables.tables[kind].at(i, j), "ps", TIMING_LIMIT)
        comparisons.append(Comparison(cell, candidate, f"{column} against {kind} at {point}", text, met))

    at_middle_transition = [row for row in rows if same(row.figures["transition_ps"], 1000 * tables.transitions[i])]
    lightest = min(row.figures["load_pf"] for row in at_middle_transition)
    if not same(lightest, tables.loads[0]):
        raise CheckError(f"the lightest load of the study at {1000 * tables.transitions[i]:.7g} ps is "
                         f"{lightest:.7g} pF, and the Liberty's is {tables.loads[0]:.7g} pF")
    light, light_point = one_row(rows, tables.transitions[i], tables.loads[0], "the lightest load")
    for column, key in CAPACITANCE:
        text, met = against_liberty(light.figures[column], 1000 * getattr(tables, key), "fF", CAPACITANCE_LIMIT)
        comparisons.append(Comparison(cell, candidate, f"{column} against {key} of {INPUT} at {light_point}",
                                      text, met))

    for column, kind in ENERGY:
        text, met = energy_against_liberty(middle.figures[column], 1000 * tables.tables[kind].at(i, j))
        comparisons.append(Comparison(cell, candidate, f"{column} against {kind} at {point}", text, met))
    return comparisons


def compare_entry(cell, candidate, study, sizing, sizing_path):
    differing = [field for field in FIELDS if not equal(study[field], sizing[field])]
    if differing:
        text = "; ".join(f"{field} {shown(study[field])} where {sizing_path} has {shown(sizing[field])}"
                         for field in differing)
        return Comparison(cell, candidate, "entry", text, False)
    given = [field for field in FIELDS if study[field] is not None]
    text = ", ".join(f"{field} {shown(study[field])}" for field in given) + f", as in {sizing_path}"
    return Comparison(cell, candidate, "entry", text, True)


# verdict

def run(arguments):
    sizing = read_sizing(arguments.sizing)
    figures = figure_rows(arguments.figures)
    entries = entry_rows(arguments.candidates)
    library = liberty.read(arguments.liberty)
    check_units(library, arguments.liberty)

    comparisons, faults = [], []
    for cell in sorted({fields["cell"] for _, fields in entries if fields["verdict"] == "chosen"} - set(sizing)):
        faults.append(f"{cell}: a candidate is chosen in {arguments.candidates}, and {arguments.sizing} has no "
                      "entry for the cell")

    for cell, entry in sizing.items():
        mine = [(where, fields) for where, fields in entries if fields["cell"] == cell]
        chosen = [(where, fields) for where, fields in mine if fields["verdict"] == "chosen"]
        if not mine:
            faults.append(f"{cell}: the study did not size this cell ({arguments.candidates} has no row of it)")
            continue
        if len(chosen) != 1:
            names = "".join(f" {fields['candidate']} ({where})" for where, fields in chosen)
            faults.append(f"{cell}: {len(chosen)} candidates are chosen in {arguments.candidates}, not one{names}")
            continue
        where, fields = chosen[0]
        candidate = fields["candidate"]
        comparisons.append(compare_entry(cell, candidate, study_entry(fields, where), entry, arguments.sizing))

        try:
            tables = cell_tables(library, cell, arguments.liberty)
            rows = [row for row in figures
                    if row.cell == cell and row.candidate == candidate and row.netlist == "extracted"]
            if not rows:
                raise CheckError(f"{arguments.figures} has no extracted rows of the candidate")
            comparisons += compare_figures(cell, candidate, rows, tables)
        except CheckError as error:
            faults.append(f"{cell} {candidate}: {error}")
    return comparisons, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("figures", help="reports/sizing.tsv")
    parser.add_argument("candidates", help="reports/sizing_candidates.tsv")
    parser.add_argument("liberty", help="the tt Liberty")
    parser.add_argument("sizing", help="cells/sizing.toml")
    arguments = parser.parse_args(argv)

    try:
        comparisons, faults = run(arguments)
    except (CheckError, liberty.LibertyError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1

    for comparison in comparisons:
        print(comparison.line())
    failures = [f"{PROGRAM}: failed: {comparison}" for comparison in comparisons if not comparison.met]
    failures += [f"{PROGRAM}: failed: {fault}" for fault in faults]
    if failures:
        print("\n".join(failures))
        plural = "" if len(failures) == 1 else "s"
        print(f"{PROGRAM}: {len(comparisons)} comparisons, {len(failures)} failure{plural}")
        return 1
    print(f"{PROGRAM}: {len(comparisons)} comparisons, all within bounds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
