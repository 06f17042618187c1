#!/usr/bin/env python3
"""Distance from every placed cell of an ODB to the nearest tap of each well of every unithd row that it covers."""

import argparse
import bisect
import math
import sys
from fractions import Fraction

from placement import InputError, parse_dump, run_dump

PROGRAM = "tap_distance"
OPENROAD = "openroad"
TIMEOUT = 300

SITE = "unithd"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
DISTANCE_UM = 14.0
SKIP_PREFIXES = ["sky130_fd_sc_hd__fill_", "sky130_fd_sc_hd__decap_"]
OURS = "widedrive__"
LISTED = 20

# wells of a unithd row from its bottom to its top
WELLS = {"R0": ("p-well", "n-well"), "MX": ("n-well", "p-well")}


def is_ours(instance):
    return instance.master.startswith(OURS)


def doubled_centre(instance):
    return instance.x_min + instance.x_max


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
        group = [finding for finding in self.findings if is_ours(finding.instance) == ours]
        return min(group, key=order) if group else None


def order(finding):
    """Worst first; no row or no tap is worse than any distance."""
    if finding.doubled is None:
        return (0, 0, finding.instance.name)
    return (1, -finding.doubled, finding.instance.name)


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
            found.setdefault(instance.name, (doubled_centre(instance), instance, source))
    entries = sorted(found.values(), key=lambda entry: (entry[0], entry[1].name))
    return [entry[0] for entry in entries], entries


def nearest(instance, row, well, centres, entries):
    if not centres:
        return Finding(instance, row, well)
    centre = doubled_centre(instance)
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

    ours = sum(is_ours(finding.instance) for finding in verdict.findings)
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
    ours_beyond = sum(is_ours(finding.instance) for finding in beyond)
    lines.append(f"taps: FAIL ({len(beyond)} of {len(verdict.findings)} instances beyond {distance_um:g} um of a tap "
                 f"for a well of a {SITE} row they cover, {ours_beyond} of {ours} of ours{listed}{unplaced}, {taps})")
    return 1, lines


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
        text = run_dump(arguments.odb, OPENROAD, TIMEOUT)
        code, lines = report(text, arguments.tap, arguments.distance_um, skip_prefixes, f"dump of {arguments.odb}")
    except InputError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
