#!/usr/bin/env python3
"""Corner pairs of our double-height cells in a placed or routed ODB."""

import argparse
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

PROGRAM = "corner_pairs"
DUMP = Path(__file__).resolve().parent / "corner_pairs_dump.py"
TIMEOUT = 300
STACK_FRAME = re.compile(r"\s*\d+# ")

KINDS = [("rise", "N"), ("fall", "N"), ("rise", "FN"), ("fall", "FN")]
FLIPS = {"R0": "N", "MX": "N", "MY": "FN", "R180": "FN"}
PLACED = {"PLACED", "FIRM", "LOCKED", "COVER"}
STATUSES = PLACED | {"NONE", "UNPLACED", "SUGGESTED"}


class InputError(Exception):
    pass


class Instance:
    def __init__(self, name, master, x_min, y_min, x_max, y_max, orient, status="PLACED"):
        self.name = name
        self.master = master
        self.x_min = x_min
        self.y_min = y_min
        self.x_max = x_max
        self.y_max = y_max
        self.orient = orient
        self.status = status

    @property
    def flip(self):
        return FLIPS[self.orient]

    @property
    def height(self):
        return self.y_max - self.y_min

    @property
    def placed(self):
        return self.status in PLACED


class Pair:
    def __init__(self, left, right, diagonal):
        self.left = left
        self.right = right
        self.diagonal = diagonal
        self.flip = left.flip

    @property
    def kind(self):
        return (self.diagonal, self.flip)

    def corner(self):
        return (self.left.x_max, self.left.y_max if self.diagonal == "rise" else self.left.y_min)

    def text(self, units):
        x, y = self.corner()
        return (f"pair {self.diagonal} {self.flip}: {self.left.name} ({self.left.master} {self.left.orient}) "
                f"and {self.right.name} ({self.right.master} {self.right.orient}) "
                f"meet at ({x / units:.3f}, {y / units:.3f}) um")


class Verdict:
    def __init__(self, pairs, missing_kinds, lonely_cells):
        self.pairs = pairs
        self.missing_kinds = missing_kinds
        self.lonely_cells = lonely_cells

    @property
    def passed(self):
        return not self.missing_kinds and not self.lonely_cells


# dump
def parse_dump(text, source="dump"):
    """Units and instances of a dump, which must close with an end line that counts them."""
    units = None
    instances = []
    names = set()
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{source} line {number}"
        if ended:
            raise InputError(f"{where}: text after the end line")
        fields = line.split("\t")
        record = fields[0]

        if record == "units":
            if units is not None or len(fields) != 2:
                raise InputError(f"{where}: expected one units line with one number")
            units = parse_integer(fields[1], where)
            if units <= 0:
                raise InputError(f"{where}: units must be positive")
        elif record == "instance":
            if len(fields) != 9:
                raise InputError(f"{where}: expected name, master, four coordinates, orientation and status")
            name, master = fields[1], fields[2]
            if not name or not master:
                raise InputError(f"{where}: empty name or master")
            if name in names:
                raise InputError(f"{where}: {name} is listed twice")
            x_min, y_min, x_max, y_max = (parse_integer(field, where) for field in fields[3:7])
            if x_max <= x_min or y_max <= y_min:
                raise InputError(f"{where}: {name} has an empty box")
            orient, status = fields[7], fields[8]
            if orient not in FLIPS:
                raise InputError(f"{where}: {name} has orientation {orient}, not one of {', '.join(FLIPS)}")
            if status not in STATUSES:
                raise InputError(f"{where}: {name} has placement status {status}")
            names.add(name)
            instances.append(Instance(name, master, x_min, y_min, x_max, y_max, orient, status))
        elif record == "end":
            if len(fields) != 2:
                raise InputError(f"{where}: expected end and a count")
            count = parse_integer(fields[1], where)
            if count != len(instances):
                raise InputError(f"{where}: the end line counts {count} instances and the dump holds {len(instances)}")
            ended = True
        else:
            raise InputError(f"{where}: cannot parse {line!r}")

    if units is None:
        raise InputError(f"{source}: no units line")
    if not ended:
        raise InputError(f"{source}: no end line; the dump is cut short")
    return units, instances


def parse_integer(text, where):
    try:
        return int(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not an integer")


# judging
def find_pairs(instances):
    """Every left and right cell that meet exactly at a corner, one double-height row apart, in one flip."""
    by_left_edge = {}
    for instance in instances:
        if instance.placed:
            by_left_edge.setdefault(instance.x_min, []).append(instance)

    pairs = []
    for left in instances:
        if not left.placed:
            continue
        for right in by_left_edge.get(left.x_max, []):
            if right.height != left.height or right.flip != left.flip:
                continue
            if right.y_min == left.y_max:
                pairs.append(Pair(left, right, "rise"))
            elif right.y_max == left.y_min:
                pairs.append(Pair(left, right, "fall"))
    pairs.sort(key=lambda pair: (KINDS.index(pair.kind), pair.left.name, pair.right.name))
    return pairs


def judge(instances, cells):
    if not cells:
        raise InputError("the cell list is empty")
    listed = [instance for instance in instances if instance.master in cells]
    if not listed:
        raise InputError(f"no instance of {', '.join(cells)}")
    pairs = find_pairs(listed)
    kinds = {pair.kind for pair in pairs}
    paired = {pair.left.master for pair in pairs} | {pair.right.master for pair in pairs}
    missing_kinds = [kind for kind in KINDS if kind not in kinds]
    lonely_cells = [cell for cell in cells if cell not in paired]
    return Verdict(pairs, missing_kinds, lonely_cells)


def report(text, cells, source="dump"):
    """Exit code and printed lines for a dump; raises InputError where it cannot judge."""
    units, instances = parse_dump(text, source)
    verdict = judge(instances, cells)
    lines = [pair.text(units) for pair in verdict.pairs]
    counts = ", ".join(
        f"{diagonal} {flip} {sum(pair.kind == (diagonal, flip) for pair in verdict.pairs)}" for diagonal, flip in KINDS)
    listed = [instance for instance in instances if instance.master in cells]
    among = f"{len(verdict.pairs)} pairs among {len(listed)} instances"
    unplaced = sum(not instance.placed for instance in listed)
    if unplaced:
        among += f", {unplaced} of them not placed"
    if verdict.passed:
        lines.append(f"corner pairs: PASS ({among}, {counts}, each of {len(cells)} cells in a pair)")
        return 0, lines
    problems = [f"no {diagonal} {flip} pair" for diagonal, flip in verdict.missing_kinds]
    problems += [f"{cell} in no pair" for cell in verdict.lonely_cells]
    lines.append(f"corner pairs: FAIL ({', '.join(problems)}) with {among}")
    return 1, lines


# inputs
def read_cells(config):
    try:
        data = tomllib.loads(Path(config).read_text())
    except FileNotFoundError:
        raise InputError(f"{config}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{config}: cannot read it ({error})")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{config}: {error}")
    cells = data.get("library", {}).get("cells")
    if not isinstance(cells, list) or not all(isinstance(cell, str) and cell for cell in cells):
        raise InputError(f"{config}: [library] cells is not a list of names")
    return cells


def unique(cells):
    seen = []
    for cell in cells:
        if cell not in seen:
            seen.append(cell)
    return seen


def dump(odb_path, cells, openroad, timeout):
    if not Path(odb_path).is_file():
        raise InputError(f"{odb_path}: no such file")
    with tempfile.TemporaryDirectory(prefix="corner_pairs.") as folder:
        out = Path(folder) / "instances.tsv"
        command = [openroad, "-python", "-no_init", "-exit", str(DUMP), str(odb_path), str(out), ",".join(cells)]
        try:
            completed = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise InputError(f"{openroad} not found")
        except subprocess.TimeoutExpired:
            raise InputError(f"{openroad} did not dump {odb_path} within {timeout:g} s")
        if completed.returncode != 0:
            # openroad closes a crash with its stack trace, which says less than the lines before it
            said = [line for line in (completed.stdout + completed.stderr).splitlines()
                    if line.strip() and not STACK_FRAME.match(line)]
            tail = "\n".join(said[-5:])
            raise InputError(f"{openroad} exited {completed.returncode} on {odb_path}\n{tail}")
        if not out.is_file():
            raise InputError(f"{openroad} exited 0 on {odb_path} and wrote no dump")
        return out.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("odb")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--cells", help="comma-separated masters")
    source.add_argument("--config", help="a signoff configuration, whose [library] cells are taken")
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds for the dump")
    arguments = parser.parse_args(argv)

    try:
        if arguments.cells is not None:
            cells = [cell for cell in arguments.cells.split(",") if cell]
        else:
            cells = read_cells(arguments.config)
        cells = unique(cells)
        if not cells:
            raise InputError("the cell list is empty")
        text = dump(arguments.odb, cells, arguments.openroad, arguments.timeout)
        code, lines = report(text, cells, f"dump of {arguments.odb}")
    except InputError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
