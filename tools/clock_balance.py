#!/usr/bin/env python3
"""Rise against fall transition of clock cells at the middle input transition of a Liberty file."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty  # noqa: E402

PROGRAM = "clock_balance"
LOAD_UNITS = {"pf": "pF", "ff": "fF"}
LIMIT = 10.0
POINTS = 7
MIDDLE = 3
KEY = "plan:clock_balance:"


class CheckError(Exception):
    pass


class Figure:
    def __init__(self, cell, pin, transition, percent, load, rise, fall):
        self.cell = cell
        self.pin = pin
        self.transition = transition
        self.percent = percent
        self.load = load
        self.rise = rise
        self.fall = fall

    def text(self):
        # A figure that rounds to the limit gets more decimals, so that 10.04% is not printed
        # as a 10.0% that seems to pass.
        for digits in range(1, 7):
            text = f"{self.percent:.{digits}f}"
            if float(text) != LIMIT:
                return text + "%"
        return f"{LIMIT:.1f}%"

    def met(self):
        return self.percent <= LIMIT


# units

def units(library):
    time = re.fullmatch(r"1\s*([a-z]+)", library.simple.get("time_unit", "").strip())
    time = f" {time.group(1)}" if time else ""
    load = ""
    arguments = library.complex.get("capacitive_load_unit", [[]])[0]
    if len(arguments) == 2 and liberty.finite(arguments[0]) == 1.0 and arguments[1].lower() in LOAD_UNITS:
        load = " " + LOAD_UNITS[arguments[1].lower()]
    return time, load


# tables

def tables(library, name):
    cells = library.children("cell", name)
    if not cells:
        raise CheckError(f"{name}: no cell of this name")
    if len(cells) > 1:
        raise CheckError(f"{name}: {len(cells)} cells of this name")
    arcs = [(pin, timing) for pin in cells[0].children("pin") for timing in pin.children("timing")]
    if len(arcs) != 1:
        raise CheckError(f"{name}: expected one timing arc, found {len(arcs)}")
    pin, timing = arcs[0]

    try:
        rise = liberty.Table(timing.child("rise_transition"))
        fall = liberty.Table(timing.child("fall_transition"))
    except liberty.LibertyError as error:
        raise CheckError(f"{name}: {error}")

    for kind, table in (("rise_transition", rise), ("fall_transition", fall)):
        if len(table.index_1) != POINTS or len(table.index_2) != POINTS:
            raise CheckError(f"{name}: {kind} has {len(table.index_1)} input transitions by "
                             f"{len(table.index_2)} loads, not {POINTS} by {POINTS}")
    if rise.index_1 != fall.index_1 or rise.index_2 != fall.index_2:
        raise CheckError(f"{name}: rise_transition and fall_transition have different index_1 or index_2")
    return pin.name(), rise, fall


def worst(library, name):
    pin, rise, fall = tables(library, name)
    figure = None
    for point, load in enumerate(rise.index_2):
        up, down = rise.at(MIDDLE, point), fall.at(MIDDLE, point)
        if up <= 0 or down <= 0:
            raise CheckError(f"{name}: a transition at load {load:.4g} is not above zero (rise {up:g}, fall {down:g})")
        percent = abs(up - down) / max(up, down) * 100
        if figure is None or percent > figure.percent:
            figure = Figure(name, pin, rise.index_1[MIDDLE], percent, load, up, down)
    return figure


# pending list

def pending_rows(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the pending list ({error})")
    rows = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split(None, 1)
        if not fields or fields[0].startswith("#") or not fields[0].startswith(KEY):
            continue
        key = fields[0]
        if len(fields) < 2:
            raise CheckError(f"{path}:{number}: row {key} has no reason")
        if key in rows:
            raise CheckError(f"{path}:{number}: row {key} is also on line {rows[key][0]}")
        rows[key] = (number, fields[1].strip())
    return rows


def gives(reason, text):
    return re.search(r"(?<![\d.])" + re.escape(text), reason) is not None


def suggested_row(figure, library_name, time, load):
    reason = (f"rise_transition and fall_transition {figure.text()} apart at {figure.load:.4g}{load} "
              f"in {library_name} ({figure.rise:.5g} against {figure.fall:.5g}{time}); the sizing study "
              "must balance them")
    return f"{KEY + figure.cell:<52} {reason}"


# verdict

def judge(figure, rows, pending, library_name, units_of_library):
    time, load = units_of_library
    print(f"{PROGRAM} {figure.cell} {figure.pin}: {figure.text()} at load {figure.load:.4g}{load}, "
          f"rise {figure.rise:.5g}{time} against fall {figure.fall:.5g}{time}, "
          f"input transition {figure.transition:.4g}{time}")
    row = rows.get(KEY + figure.cell)
    where = f"{pending}:{row[0]}" if row else ""

    if figure.met():
        if row:
            print(f"{PROGRAM} {figure.cell}: FAIL, within {LIMIT:g}%, so remove the row at {where}")
            return 1
        print(f"{PROGRAM} {figure.cell}: pass, within {LIMIT:g}%")
        return 0

    if row and gives(row[1], figure.text()):
        print(f"{PROGRAM} {figure.cell}: listed miss, over {LIMIT:g}% and on the pending list at {where}")
        return 0
    if row:
        print(f"{PROGRAM} {figure.cell}: FAIL, over {LIMIT:g}%, and the row at {where} does not give "
              f"{figure.text()}; write it as")
    else:
        print(f"{PROGRAM} {figure.cell}: FAIL, over {LIMIT:g}%; add to {pending} the row")
    print(suggested_row(figure, library_name, time, load))
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)

    try:
        library = liberty.read(arguments.liberty)
        rows = pending_rows(arguments.pending)
    except (liberty.LibertyError, CheckError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2

    code = 0
    for name in arguments.cells:
        try:
            figure = worst(library, name)
        except CheckError as error:
            print(f"{PROGRAM}: {arguments.liberty}: {error}", file=sys.stderr)
            code = 2
            continue
        code = max(code, judge(figure, rows, arguments.pending, library.name(), units(library)))
    return code


if __name__ == "__main__":
    sys.exit(main())
