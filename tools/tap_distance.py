#!/usr/bin/env python3
"""Distance from every placed cell of an ODB to the nearest tap of each well of every unithd row that it covers."""

import argparse
import bisect
import math
import re
import subprocess
import sys
import tempfile
from fractions import Fraction
from pathlib import Path

PROGRAM = "tap_distance"
DUMP = Path(__file__).resolve().parent / "tap_distance_dump.py"
OPENROAD = "openroad"
TIMEOUT = 300
STACK_FRAME = re.compile(r"\s*\d+# ")

SITE = "unithd"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
DISTANCE_UM = 14.0
SKIP_PREFIXES = ["sky130_fd_sc_hd__fill_", "sky130_fd_sc_hd__decap_"]
OURS = "widedrive__"
LISTED = 20

PLACED = {"PLACED", "FIRM", "LOCKED", "COVER"}
STATUSES = PLACED | {"NONE", "UNPLACED", "SUGGESTED"}

# wells of a unithd row from its bottom to its top
WELLS = {"R0": ("p-well", "n-well"), "MX": ("n-well", "p-well")}
ORIENTATIONS = {"R0", "R90", "R180", "R270", "MY", "MYR90", "MX", "MXR90"}


class InputError(Exception):
    pass


class Row:
    def __init__(self, name, site, orientation, y, height, x_min, x_max):
        self.name = name
        self.site = site
        self.orientation = orientation
        self.y_min = y
        self.y_max = y + height
        self.x_min = x_min
        self.x_max = x_max


class Instance:
    def __init__(self, name, master, x_min, y_min, x_max, y_max, status="PLACED"):
        self.name = name
        self.master = master
        self.x_min = x_min
        self.y_min = y_min
        self.x_max = x_max
        self.y_max = y_max
        self.status = status

    @property
    def placed(self):
        return self.status in PLACED

    @property
    def ours(self):
        return self.master.startswith(OURS)

    @property
    def doubled_centre(self):
        return self.x_min + self.x_max

    def covers(self, row):
        return (self.y_min < row.y_max and row.y_min < self.y_max
                and self.x_min < row.x_max and row.x_min < self.x_max)


class Finding:
    """An instance and one well of a row that it covers; distances are kept doubled so that centres stay integers."""

    def __init__(self, instance, row=None, well=None, tap=None, tap_row=None, doubled=None):
        self.instance = instance
        self.row = row
        self.well = well
        self.tap = tap
        self.tap_row = tap_row
        self.doubled = doubled

    def beyond(self, doubled_limit):
        return self.doubled is None or self.doubled > doubled_limit

    def text(self, units):
        where = f"{self.instance.name} ({self.instance.master})"
        if self.row is None:
            return f"{where} covers no {SITE} row"
        well = f"the {self.well} of row {self.row.name}"
        if self.tap is None:
            return f"{where} has no tap for {well}"
        through = f" in row {self.tap_row.name}" if self.tap_row is not self.row else ""
        return f"{where} is {self.doubled / 2 / units:.3f} um from tap {self.tap.name}{through} for {well}"


class Verdict:
    def __init__(self, findings, doubled_limit, rows, taps, unplaced):
        self.findings = findings
        self.beyond = sorted((finding for finding in findings if finding.beyond(doubled_limit)), key=order)
        self.rows = rows
        self.taps = taps
        self.unplaced = unplaced

    @property
    def passed(self):
        return not self.beyond

    def worst(self, ours):
        group = [finding for finding in self.findings if finding.instance.ours == ours]
        return min(group, key=order) if group else None


def order(finding):
    """Worst first; no row or no tap is worse than any distance."""
    if finding.doubled is None:
        return (0, 0, finding.instance.name)
    return (1, -finding.doubled, finding.instance.name)


# dump
def parse_dump(text, source="dump"):
    """Units, rows and instances of a dump, which must close with an end line that counts them."""
    units = None
    rows = []
    instances = []
    row_names = set()
    instance_names = set()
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
        elif record == "row":
            if len(fields) != 8:
                raise InputError(f"{where}: expected name, site, orientation, y, height and the x range")
            name, site, orientation = fields[1:4]
            if not name or not site:
                raise InputError(f"{where}: empty row name or site")
            if name in row_names:
                raise InputError(f"{where}: row {name} is listed twice")
            if orientation not in ORIENTATIONS:
                raise InputError(f"{where}: row {name} has orientation {orientation!r}, which OpenDB does not write")
            y, height, x_min, x_max = (parse_integer(field, where) for field in fields[4:8])
            if height <= 0 or x_max <= x_min:
                raise InputError(f"{where}: row {name} is empty")
            row_names.add(name)
            rows.append(Row(name, site, orientation, y, height, x_min, x_max))
        elif record == "instance":
            if len(fields) != 8:
                raise InputError(f"{where}: expected name, master, four coordinates and status")
            name, master = fields[1], fields[2]
            if not name or not master:
                raise InputError(f"{where}: empty name or master")
            if name in instance_names:
                raise InputError(f"{where}: {name} is listed twice")
            x_min, y_min, x_max, y_max = (parse_integer(field, where) for field in fields[3:7])
            if x_max <= x_min or y_max <= y_min:
                raise InputError(f"{where}: {name} has an empty box")
            status = fields[7]
            if status not in STATUSES:
                raise InputError(f"{where}: {name} has placement status {status}")
            instance_names.add(name)
            instances.append(Instance(name, master, x_min, y_min, x_max, y_max, status))
        elif record == "end":
            if len(fields) != 3:
                raise InputError(f"{where}: expected end, a count of rows and a count of instances")
            row_count, instance_count = (parse_integer(field, where) for field in fields[1:3])
            if (row_count, instance_count) != (len(rows), len(instances)):
                raise InputError(f"{where}: the end line counts {row_count} rows and {instance_count} instances "
                                 f"and the dump holds {len(rows)} and {len(instances)}")
            ended = True
        else:
            raise InputError(f"{where}: cannot parse {line!r}")

    if units is None:
        raise InputError(f"{source}: no units line")
    if not ended:
        raise InputError(f"{source}: no end line; the dump is cut short")
    return units, rows, instances


def parse_integer(text, where):
    try:
        return int(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not an integer")


# judging
def check_options(distance_um, skip_prefixes):
    if not math.isfinite(distance_um) or distance_um <= 0:
        raise InputError(f"the distance {distance_um:g} um is not a positive number")
    if any(not prefix for prefix in skip_prefixes):
        raise InputError("an empty skip prefix would leave out every master")


def judge(units, rows, instances, tap=TAP, distance_um=DISTANCE_UM, skip_prefixes=SKIP_PREFIXES):
    check_options(distance_um, skip_prefixes)
    site_rows = [row for row in rows if row.site == SITE]
    if not site_rows:
        raise InputError(f"no {SITE} row")
    for row in site_rows:
        if row.orientation not in WELLS:
            raise InputError(f"{SITE} row {row.name} has orientation {row.orientation}, not R0 or MX")
    taps = [instance for instance in instances if instance.master == tap and instance.placed]
    if not taps:
        raise InputError(f"no placed {tap}")

    row_taps = {row.name: [instance for instance in taps if instance.covers(row)] for row in site_rows}
    well_taps = {}
    for row in site_rows:
        for well in WELLS[row.orientation]:
            well_taps[row.name, well] = pool(row, well, site_rows, row_taps)

    findings = []
    unplaced = 0
    for instance in instances:
        if instance.master == tap or instance.master.startswith(tuple(skip_prefixes)):
            continue
        if not instance.placed:
            unplaced += 1
            continue
        covered = [row for row in site_rows if instance.covers(row)]
        if not covered:
            findings.append(Finding(instance))
            continue
        in_wells = [nearest(instance, row, well, *well_taps[row.name, well])
                    for row in covered for well in ("n-well", "p-well")]
        findings.append(min(in_wells, key=order))

    if not findings:
        raise InputError("no placed instance besides the taps and the skipped masters")

    doubled_limit = 2 * Fraction(str(distance_um)) * units
    return Verdict(findings, doubled_limit, site_rows, taps, unplaced)


def pool(row, well, site_rows, row_taps):
    """Centres, taps and their rows for one well: the row's own taps and those of the rows that share the well."""
    bottom, top = WELLS[row.orientation]
    # a touching row of the same orientation meets this well with the other kind, so it shares nothing
    if well == bottom:
        sharing = [other for other in site_rows
                   if other.y_max == row.y_min and WELLS[other.orientation][1] == well]
    else:
        sharing = [other for other in site_rows
                   if other.y_min == row.y_max and WELLS[other.orientation][0] == well]

    found = {}
    for source in [row] + sharing:
        for instance in row_taps[source.name]:
            found.setdefault(instance.name, (instance.doubled_centre, instance, source))
    entries = sorted(found.values(), key=lambda entry: (entry[0], entry[1].name))
    return [entry[0] for entry in entries], entries


def nearest(instance, row, well, centres, entries):
    if not centres:
        return Finding(instance, row, well)
    centre = instance.doubled_centre
    index = bisect.bisect_left(centres, centre)
    candidates = [position for position in (index - 1, index) if 0 <= position < len(centres)]
    best = min(candidates, key=lambda position: abs(centres[position] - centre))
    _, tap, tap_row = entries[best]
    return Finding(instance, row, well, tap, tap_row, abs(centres[best] - centre))


def report(text, tap=TAP, distance_um=DISTANCE_UM, skip_prefixes=SKIP_PREFIXES, source="dump"):
    """Exit code and printed lines for a dump; raises InputError where it cannot judge."""
    check_options(distance_um, skip_prefixes)
    units, rows, instances = parse_dump(text, source)
    try:
        verdict = judge(units, rows, instances, tap, distance_um, skip_prefixes)
    except InputError as error:
        raise InputError(f"{source}: {error}") from None

    lines = []
    for ours, group in [(True, "our cells"), (False, "the kit's cells")]:
        worst = verdict.worst(ours)
        lines.append(f"worst of {group}: {worst.text(units) if worst else 'no placed instance'}")

    ours = sum(finding.instance.ours for finding in verdict.findings)
    unplaced = f", {verdict.unplaced} more not placed and not judged" if verdict.unplaced else ""
    taps = f"{len(verdict.taps)} taps in {len(verdict.rows)} {SITE} rows"
    if verdict.passed:
        judged = f"{len(verdict.findings)} instance{'s' if len(verdict.findings) != 1 else ''}"
        lines.append(f"taps: PASS ({judged} within {distance_um:g} um of a tap for both wells of every {SITE} row "
                     f"they cover, {ours} of them ours{unplaced}, {taps})")
        return 0, lines

    beyond = verdict.beyond
    lines += [f"beyond: {finding.text(units)}" for finding in beyond[:LISTED]]
    listed = f", {LISTED} listed" if len(beyond) > LISTED else ""
    ours_beyond = sum(finding.instance.ours for finding in beyond)
    lines.append(f"taps: FAIL ({len(beyond)} of {len(verdict.findings)} instances beyond {distance_um:g} um of a tap "
                 f"for a well of a {SITE} row they cover, {ours_beyond} of {ours} of ours{listed}{unplaced}, {taps})")
    return 1, lines


# inputs
def dump(odb_path):
    if not Path(odb_path).is_file():
        raise InputError(f"{odb_path}: no such file")
    with tempfile.TemporaryDirectory(prefix="tap_distance.") as folder:
        out = Path(folder) / "placement.tsv"
        command = [OPENROAD, "-python", "-no_init", "-exit", str(DUMP), str(odb_path), str(out)]
        try:
            completed = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        except FileNotFoundError:
            raise InputError(f"{OPENROAD} not found")
        except subprocess.TimeoutExpired:
            raise InputError(f"{OPENROAD} did not dump {odb_path} within {TIMEOUT:g} s")
        if completed.returncode != 0:
            # openroad closes a crash with its stack trace, which says less than the lines before it
            said = [line for line in (completed.stdout + completed.stderr).splitlines()
                    if line.strip() and not STACK_FRAME.match(line)]
            tail = "\n".join(said[-5:])
            raise InputError(f"{OPENROAD} exited {completed.returncode} on {odb_path}\n{tail}")
        if not out.is_file():
            raise InputError(f"{OPENROAD} exited 0 on {odb_path} and wrote no dump")
        return out.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("odb")
    parser.add_argument("--tap", default=TAP, help=f"the tap master (default {TAP})")
    parser.add_argument("--distance-um", type=float, default=DISTANCE_UM,
                        help=f"greatest distance from a cell's centre to a tap's centre (default {DISTANCE_UM:g})")
    parser.add_argument("--skip-prefix", action="append", dest="skip_prefixes", metavar="PREFIX",
                        help=f"masters left out, by prefix; once for each (default {' '.join(SKIP_PREFIXES)})")
    arguments = parser.parse_args(argv)
    skip_prefixes = arguments.skip_prefixes if arguments.skip_prefixes is not None else SKIP_PREFIXES

    try:
        check_options(arguments.distance_um, skip_prefixes)
        text = dump(arguments.odb)
        code, lines = report(text, arguments.tap, arguments.distance_um, skip_prefixes, f"dump of {arguments.odb}")
    except InputError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
