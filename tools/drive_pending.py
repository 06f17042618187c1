#!/usr/bin/env python3
"""Loads and edges where our extracted delay is above the kit's, against the plan:drive rows of the pending list."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "drive"))

import drive  # noqa: E402
import report  # noqa: E402
from spice import BenchError  # noqa: E402

PROGRAM = "drive_pending"
PREFIX = "plan:drive:"
KEY = re.compile(rf"{PREFIX}([^:\s]+):(rise|fall):([^:\s]+)pF")


class CheckError(Exception):
    pass


def key(point):
    return f"{PREFIX}{point.cell}:{point.edge}:{point.load_text}pF"


# drive table

def table_points(path, cell_list=drive.CELL_LIST):
    """Every point of the table by its key, and the points of each pair, our loads held to the cell list's scale."""
    try:
        table = report.read_table(path)
    except report.TableError as error:
        raise CheckError(str(error))
    try:
        table.scales = drive.load_scales(drive.read_cell_list(cell_list))
    except BenchError as error:
        raise CheckError(str(error))
    try:
        by_pair = {pair: report.points(table, pair) for pair in table.pairs()}
    except report.TableError as error:
        raise CheckError(f"{path}: {error}")

    found = {}
    for pair, points in by_pair.items():
        for point in points:
            if key(point) in found:
                other = found[key(point)]
                raise CheckError(f"{path}:{point.line}: {point.cell} has loads {other.load_pf:g} and {point.load_pf:g} "
                                 f"pF, which print alike as {point.load_text} pF (line {other.line}), so a row "
                                 "cannot tell them apart")
            found[key(point)] = point
    return found, by_pair


# pending list

def pending_rows(path):
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the pending list ({error})")

    rows = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(PREFIX):
            continue
        name = fields[0]
        if not KEY.fullmatch(name):
            raise CheckError(f"{path}:{number}: row {name} is not plan:drive:CELL:EDGE:LOADpF "
                             "(EDGE rise or fall, LOAD as %.4g prints it)")
        if len(fields) < 2 or not fields[1].strip():
            raise CheckError(f"{path}:{number}: row {name} has no reason")
        if name in rows:
            raise CheckError(f"{path}:{number}: row {name} is also on line {rows[name]}")
        rows[name] = number
    return rows


# verdict

def figures(point):
    return f"{point.ours_ps:g} against {point.kit_ps:g} ps"


def cell_line(points):
    worst = report.worst(points)
    slower = sum(point.slower for point in points)
    return (f"{PROGRAM} {worst.cell}: slower at {slower} of {len(points)} points, worst "
            f"{report.signed(worst.difference_ps)} ps ({report.signed(100 * worst.difference)}%) at "
            f"{worst.load_text} pF, {worst.edge}, against {worst.kit_cell} ({figures(worst)})")


def failures(found, rows, table_path, pending_path):
    faults = []
    for name, point in found.items():
        if point.slower and name not in rows:
            faults.append(f"{table_path}:{point.line}: {point.cell} is slower than {point.kit_cell} on the "
                          f"{point.edge} at {point.load_text} pF ({figures(point)}), and {pending_path} has no "
                          f"row {name}")
    for name, number in rows.items():
        point = found.get(name)
        if point is None:
            cell, edge, load = KEY.fullmatch(name).groups()
            loads = sorted({other.load_text for other in found.values() if other.cell == cell}, key=float)
            under = f"no load {load} pF of {cell} (its loads: {' '.join(loads)} pF)" if loads else f"no cell {cell}"
            faults.append(f"{pending_path}:{number}: row {name} has nothing under it, {table_path} holds {under}")
        elif not point.slower:
            faults.append(f"{pending_path}:{number}: row {name} has nothing under it, ours is not slower there "
                          f"({figures(point)}, {table_path}:{point.line}); remove the row")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="the drive bench's figure table, reports/drive.tsv")
    parser.add_argument("pending", help="the pending list, signoff/pending")
    parser.add_argument("--cells", default=drive.CELL_LIST, help="the drive bench's cell list (default %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        found, by_pair = table_points(arguments.table, arguments.cells)
        rows = pending_rows(arguments.pending)
    except CheckError as error:
        print(f"{PROGRAM}: FAIL {error}", file=sys.stderr)
        return 1

    for points in by_pair.values():
        print(cell_line(points))
    faults = failures(found, rows, arguments.table, arguments.pending)
    for fault in faults:
        print(f"{PROGRAM}: FAIL {fault}")
    if faults:
        return 1
    listed = sum(point.slower for point in found.values())
    if listed:
        print(f"{PROGRAM}: pass, each of the {listed} slower points has its row in {arguments.pending}, "
              "and no other plan:drive row is there")
    else:
        print(f"{PROGRAM}: pass, no point is slower and {arguments.pending} has no plan:drive row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
