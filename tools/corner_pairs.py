#!/usr/bin/env python3
"""Corner pairs of our double-height cells in a placed or routed ODB."""

import argparse
import sys
import tomllib
from pathlib import Path

from placement import InputError, parse_dump, run_dump

PROGRAM = "corner_pairs"
TIMEOUT = 300

KINDS = [("rise", "N"), ("fall", "N"), ("rise", "FN"), ("fall", "FN")]
FLIPS = {"R0": "N", "MX": "N", "MY": "FN", "R180": "FN"}


def flip(instance):
    return FLIPS[instance.orientation]


class Pair:
    def __init__(self, left, right, diagonal):
        self.left = left
        self.right = right
        self.diagonal = diagonal
        self.flip = flip(left)

    @property
    def kind(self):
        return (self.diagonal, self.flip)

    def corner(self):
        return (self.left.x_max, self.left.y_max if self.diagonal == "rise" else self.left.y_min)

    def text(self, units):
        x, y = self.corner()
        return (f"pair {self.diagonal} {self.flip}: {self.left.name} ({self.left.master} {self.left.orientation}) "
                f"and {self.right.name} ({self.right.master} {self.right.orientation}) "
                f"meet at ({x / units:.3f}, {y / units:.3f}) um")


class Verdict:
    def __init__(self, pairs, missing_kinds, lonely_cells):
        self.pairs = pairs
        self.missing_kinds = missing_kinds
        self.lonely_cells = lonely_cells

    @property
    def passed(self):
        return not self.missing_kinds and not self.lonely_cells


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
            if right.height != left.height or flip(right) != flip(left):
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
    units, _, instances = parse_dump(text, source)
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
        text = run_dump(arguments.odb, arguments.openroad, arguments.timeout)
        code, lines = report(text, cells, f"dump of {arguments.odb}")
    except InputError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
