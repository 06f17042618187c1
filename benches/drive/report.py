"""Figure tables of the drive bench, our extracted delays against the kit's, and reports/drive.md."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SIDES = ("ours", "kit")
KINDS = ("extracted", "schematic")
TEXT_FIELDS = ("pair", "side", "cell", "netlist")
NUMBER_FIELDS = (
    "transition_ps", "load_pf", "area_um2", "tplh_ps", "tphl_ps", "rise_ps", "fall_ps",
    "cin_rise_ff", "cin_fall_ff", "energy_rise_fj", "energy_fall_fj")
FIELDS = TEXT_FIELDS + NUMBER_FIELDS
CROSSCHECK_FIELDS = ("cell", "netlist", "load_pf", "figure", "bench", "waveform", "difference", "tolerance", "agrees")
FIRST_LINE = re.compile(r"# written by (.+?); run: (.+)")

# figure, heading and decimals of the report's columns
COLUMNS = (
    ("tplh_ps", "tplh (ps)", 1), ("tphl_ps", "tphl (ps)", 1), ("rise_ps", "rise (ps)", 1), ("fall_ps", "fall (ps)", 1),
    ("cin_rise_ff", "Cin rise (fF)", 2), ("cin_fall_ff", "Cin fall (fF)", 2),
    ("energy_rise_fj", "E rise (fJ)", 1), ("energy_fall_fj", "E fall (fJ)", 1))
NAMES = {figure: heading for figure, heading, decimals in COLUMNS}

# edge of the output, as in the plan:drive rows of signoff/pending, and its delay
EDGE_FIGURES = {"rise": "tplh_ps", "fall": "tphl_ps"}

# Loads come back from tables of 7 significant digits.
LOAD_TOLERANCE = 1e-6


class TableError(Exception):
    pass


@dataclass
class Table:
    writer: str
    run: str
    rows: list
    numbers: list = field(default_factory=list)
    # our loads over the kit cell's, by pair, where the cell list gives more than 1
    scales: dict = field(default_factory=dict)

    def pairs(self):
        return list(dict.fromkeys(row["pair"] for row in self.rows))

    def side(self, pair, side, netlist):
        return [row for row in self.rows if (row["pair"], row["side"], row["netlist"]) == (pair, side, netlist)]

    def cell(self, pair, side):
        return self.side(pair, side, KINDS[0])[0]["cell"]

    def load_scale(self, pair):
        """Our loads over the kit cell's, 1 but for a cell held to a kit cell of a smaller drive."""
        return self.scales.get(pair, 1.0)

    def line(self, row):
        """The row's line in the file that it was read from, or None."""
        for index, other in enumerate(self.rows):
            if other is row:
                return self.numbers[index] if index < len(self.numbers) else None
        return None


def number_text(value):
    return f"{value:.7g}"


def write_table(path, table):
    lines = [f"# written by {table.writer}; run: {table.run}", "\t".join(FIELDS)]
    for row in table.rows:
        fields = [row[field] for field in TEXT_FIELDS] + [number_text(row[field]) for field in NUMBER_FIELDS]
        lines.append("\t".join(fields))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_lines(path, what):
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read the {what} ({error})")
    if not lines:
        raise TableError(f"{path}: the {what} is empty")
    first = FIRST_LINE.fullmatch(lines[0])
    if not first:
        raise TableError(f"{path}:1: the first line does not name its writer and run")
    return first.group(1), first.group(2), lines[1:]


def finite(text, path, number):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TableError(f"{path}:{number}: {text!r} is not a number")
    return value


def read_table(path):
    writer, run, lines = read_lines(path, "figure table")
    if not lines or lines[0].split("\t") != list(FIELDS):
        raise TableError(f"{path}:2: the header is not {' '.join(FIELDS)}")
    rows = []
    numbers = []
    for number, line in enumerate(lines[1:], start=3):
        fields = line.split("\t")
        if len(fields) != len(FIELDS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(FIELDS)}")
        row = dict(zip(TEXT_FIELDS, fields))
        if row["side"] not in SIDES or row["netlist"] not in KINDS:
            raise TableError(f"{path}:{number}: unknown side {row['side']!r} or netlist {row['netlist']!r}")
        for name, text in zip(NUMBER_FIELDS, fields[len(TEXT_FIELDS):]):
            row[name] = finite(text, path, number)
        rows.append(row)
        numbers.append(number)
    table = Table(writer, run, rows, numbers)
    if not rows:
        raise TableError(f"{path}: no figures")
    for pair in table.pairs():
        check_pair(table, pair, path)
    return table


def check_pair(table, pair, path):
    """Both sides and both netlists of a pair, each with one cell and at the same loads."""
    first = table.line(next(row for row in table.rows if row["pair"] == pair))
    groups = {(side, netlist): table.side(pair, side, netlist) for side in SIDES for netlist in KINDS}
    for (side, netlist), rows in groups.items():
        if not rows:
            raise TableError(f"{path}:{first}: pair {pair} has no {side} {netlist} netlist")
    for side in SIDES:
        rows = groups[side, "extracted"] + groups[side, "schematic"]
        other = next((row for row in rows if row["cell"] != rows[0]["cell"]), None)
        if other:
            raise TableError(f"{path}:{table.line(other)}: pair {pair} has cells {rows[0]['cell']} and "
                             f"{other['cell']} on side {side}, not one")

    # Each side's netlists share their loads; the longest list is the reference, so that a missing
    # line is named as missing.
    for side in SIDES:
        side_groups = {netlist: groups[side, netlist] for netlist in KINDS}
        reference = max(([row["load_pf"] for row in rows] for rows in side_groups.values()), key=len)
        for netlist, rows in side_groups.items():
            loads = [row["load_pf"] for row in rows]
            if loads == reference:
                continue
            raise TableError(f"{path}:{table.line(rows[0])}: pair {pair}, {side} {netlist} netlist is not at the "
                             f"loads {' '.join(f'{load:g}' for load in reference)} pF; it {load_fault(loads, reference)}")

    ours, theirs = (groups[side, "extracted"] for side in SIDES)
    if len(ours) != len(theirs):
        raise TableError(f"{path}:{table.line(ours[0])}: pair {pair} has {len(ours)} loads of ours and "
                         f"{len(theirs)} of the kit cell's")


def load_fault(loads, reference):
    missing = [load for load in reference if load not in loads]
    extra = [load for load in loads if load not in reference]
    if missing:
        return "lacks the load " + ", ".join(f"{load:g} pF" for load in missing)
    if extra:
        return "has the load " + ", ".join(f"{load:g} pF" for load in extra) + " besides"
    return "repeats a load or holds them in another order"


# ours against the kit's

@dataclass
class Point:
    """Our extracted delay against the kit's at one load and output edge, in ps."""
    cell: str
    kit_cell: str
    load_pf: float
    edge: str
    ours_ps: float
    kit_ps: float
    line: int = None
    kit_load_pf: float = None

    @property
    def difference_ps(self):
        return self.ours_ps - self.kit_ps

    @property
    def difference(self):
        return self.difference_ps / self.kit_ps

    @property
    def slower(self):
        return self.ours_ps > self.kit_ps

    @property
    def load_text(self):
        return f"{self.load_pf:.4g}"

    @property
    def scaled(self):
        return self.kit_load_pf is not None and not math.isclose(self.load_pf, self.kit_load_pf,
                                                                  rel_tol=LOAD_TOLERANCE)

    @property
    def loads_text(self):
        """Our load, and the kit cell's where it differs."""
        return f"{self.load_text} (kit {self.kit_load_pf:.4g})" if self.scaled else self.load_text


def points(table, pair):
    """Every load and edge of a pair, the loads in the table's order and the rise first. The i-th load of ours
    goes with the kit cell's i-th, which is smaller where our cell is held to a kit cell of a smaller drive."""
    ours, kit = (table.side(pair, side, "extracted") for side in SIDES)
    if len(ours) != len(kit) or not ours:
        raise TableError(f"{pair}: {len(ours)} loads of ours and {len(kit)} of the kit cell's")
    scale = table.load_scale(pair)
    for mine, theirs in zip(ours, kit):
        if not math.isclose(mine["load_pf"], scale * theirs["load_pf"], rel_tol=LOAD_TOLERANCE):
            where = f"line {table.line(mine)}, " if table.line(mine) else ""
            times = "the kit's" if scale == 1 else f"{scale:g} times the kit's"
            raise TableError(f"{where}{pair}: our load {mine['load_pf']:g} pF is not {times} "
                             f"{theirs['load_pf']:g} pF; our loads and the kit's differ")
    result = []
    for mine, theirs in zip(ours, kit):
        for edge, figure in EDGE_FIGURES.items():
            if not theirs[figure] > 0:
                where = f"line {table.line(theirs)}, " if table.line(theirs) else ""
                raise TableError(f"{where}{pair}: the kit's extracted {figure} at {theirs['load_pf']:.4g} pF "
                                 "is not positive")
            result.append(Point(mine["cell"], theirs["cell"], mine["load_pf"], edge, mine[figure], theirs[figure],
                                table.line(mine), theirs["load_pf"]))
    return result


def worst(found):
    """The point where ours is slowest against the kit's; of equal ones, the first."""
    return max(found, key=lambda point: point.difference_ps)


# wiring cost

def wiring_cost(extracted, schematic, figure):
    """Extracted less schematic delay in ps, and that as a fraction of the schematic delay."""
    if extracted["load_pf"] != schematic["load_pf"]:
        raise TableError(
            f"extracted load {extracted['load_pf']:g} pF against schematic {schematic['load_pf']:g} pF")
    if not schematic[figure] > 0:
        raise TableError(
            f"schematic {figure} of {schematic['cell']} at {schematic['load_pf']:g} pF is not positive")
    loss = extracted[figure] - schematic[figure]
    return loss, loss / schematic[figure]


def wiring_costs(table, pair, side):
    """Per load, the wiring cost of each edge, as a list of {edge: (ps, fraction)}."""
    extracted, schematic = table.side(pair, side, "extracted"), table.side(pair, side, "schematic")
    if len(extracted) != len(schematic):
        raise TableError(f"{pair}, {side}: the extracted and schematic figures are not at the same loads")
    return [{edge: wiring_cost(low, high, figure) for edge, figure in EDGE_FIGURES.items()}
            for low, high in zip(extracted, schematic)]


# cross-check table

def write_crosscheck(path, writer, run, result):
    lines = [f"# written by {writer}; run: {run}", "\t".join(CROSSCHECK_FIELDS)]
    for row in result["rows"]:
        lines.append("\t".join([
            result["cell"], result["netlist"], number_text(result["load_pf"]), row["figure"],
            number_text(row["bench"]), number_text(row["waveform"]), number_text(row["difference"]),
            number_text(row["tolerance"]), "yes" if row["agrees"] else "no"]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_crosscheck(path):
    writer, run, lines = read_lines(path, "cross-check table")
    if not lines or lines[0].split("\t") != list(CROSSCHECK_FIELDS):
        raise TableError(f"{path}:2: the header is not {' '.join(CROSSCHECK_FIELDS)}")
    result = {"run": run, "rows": []}
    for number, line in enumerate(lines[1:], start=3):
        fields = line.split("\t")
        if len(fields) != len(CROSSCHECK_FIELDS) or fields[8] not in ("yes", "no") or fields[3] not in NAMES:
            raise TableError(f"{path}:{number}: unreadable row {line!r}")
        result.update(cell=fields[0], netlist=fields[1], load_pf=finite(fields[2], path, number))
        result["rows"].append({
            "figure": fields[3], "bench": finite(fields[4], path, number), "waveform": finite(fields[5], path, number),
            "difference": finite(fields[6], path, number), "tolerance": finite(fields[7], path, number),
            "agrees": fields[8] == "yes"})
    if sorted(row["figure"] for row in result["rows"]) != sorted(NAMES):
        raise TableError(f"{path}: the cross-check does not hold each figure once")
    return result


def crosscheck_text(result):
    lines = [
        "| figure | bench | waveforms | difference | tolerance | agrees |",
        "|---|---:|---:|---:|---:|---|",
    ]
    for row in result["rows"]:
        lines.append(
            f"| {NAMES[row['figure']]} | {row['bench']:.3f} | {row['waveform']:.3f} | {100 * row['difference']:+.2f}% "
            f"| {100 * row['tolerance']:.0f}% | {'yes' if row['agrees'] else 'no'} |")
    return "\n".join(lines)


# report

def signed(value):
    """A signed figure to one decimal, with more where one would show a difference as zero."""
    for digits in range(1, 5):
        text = f"{value:+.{digits}f}"
        if float(text) != 0 or value == 0:
            return text
    return f"{value:+.2g}"


def cost_text(cost):
    loss, fraction = cost
    return f"{loss:+.1f} ps, {100 * fraction:+.1f}%"


def pair_table(table, pair):
    lines = [
        "| load (pF) | cell | " + " | ".join(heading for figure, heading, decimals in COLUMNS) + " |",
        "|---:|---|" + "---:|" * len(COLUMNS),
    ]
    sides = {side: (table.side(pair, side, "extracted"), table.side(pair, side, "schematic")) for side in SIDES}
    scaled = not math.isclose(table.load_scale(pair), 1, rel_tol=LOAD_TOLERANCE)
    for index in range(len(sides["ours"][0])):
        for side in SIDES:
            extracted, schematic = (rows[index] for rows in sides[side])
            figures = " | ".join(
                f"{extracted[figure]:.{decimals}f} / {schematic[figure]:.{decimals}f}"
                for figure, heading, decimals in COLUMNS)
            first = f"{extracted['load_pf']:.4g}" if side == SIDES[0] or scaled else ""
            lines.append(f"| {first} | {side} | {figures} |")
    return "\n".join(lines)


def comparison_table(table, pair):
    found = points(table, pair)
    costs = {side: wiring_costs(table, pair, side) for side in SIDES}
    lines = [
        "| load (pF) | edge | ours (ps) | kit (ps) | ours - kit (ps) | ours no slower | wiring cost, ours "
        "| wiring cost, kit |",
        "|---:|---|---:|---:|---:|---|---:|---:|",
    ]
    for number, point in enumerate(found):
        index = number // len(EDGE_FIGURES)
        first = point.loads_text if number % len(EDGE_FIGURES) == 0 else ""
        lines.append(
            f"| {first} | {point.edge} ({EDGE_FIGURES[point.edge][:4]}) | {point.ours_ps:.1f} | {point.kit_ps:.1f} "
            f"| {signed(point.difference_ps)} | {'no' if point.slower else 'yes'} "
            f"| {cost_text(costs['ours'][index][point.edge])} | {cost_text(costs['kit'][index][point.edge])} |")
    slower = sum(point.slower for point in found)
    return "\n".join(lines), f"Ours is slower at {slower} of {len(found)} points."


def run_tables(table, level):
    lines = []
    for pair in table.pairs():
        ours, kit = table.cell(pair, "ours"), table.cell(pair, "kit")
        transition = table.side(pair, "ours", "extracted")[0]["transition_ps"]
        comparison, count = comparison_table(table, pair)
        scale = table.load_scale(pair)
        held = ("" if math.isclose(scale, 1, rel_tol=LOAD_TOLERANCE) else
                f" The kit has no cell of our drive, so {ours} drives {scale:g} times each load of {kit} and is "
                "compared with it at its own load.")
        lines += [
            f"{level} {ours} beside {kit}", "",
            f"Input transition {transition:.1f} ps. Each entry gives the extracted netlist's figure and then "
            f"the schematic's.{held}", "",
            pair_table(table, pair), "",
            f"Extracted delay of {ours} against {kit} at each load and output edge, and the wiring cost of each. "
            f"{count}", "",
            comparison, ""]
    return lines


def worst_text(point):
    return f"{signed(point.difference_ps)} ps ({signed(100 * point.difference)}%)"


def summary(table):
    lines = [
        "| cell | kit cell | area ours, kit (um²) | slower points | worst, ours - kit | at |",
        "|---|---|---:|---:|---:|---|",
    ]
    for pair in table.pairs():
        found = points(table, pair)
        point = worst(found)
        areas = ", ".join(f"{table.side(pair, side, 'extracted')[0]['area_um2']:.2f}" for side in SIDES)
        slower = sum(point.slower for point in found)
        lines.append(f"| {point.cell} | {point.kit_cell} | {areas} | {slower} of {len(found)} | {worst_text(point)} "
                     f"| {point.loads_text} pF, {point.edge} |")
    return "\n".join(lines)


def markdown(current, check, before, writer, conditions):
    low, high = conditions["slew_low"], conditions["slew_high"]
    lines = [
        f"<!-- Written by {writer} from one `make drive` run ({current.run}); do not edit. -->",
        "# Drive of the cells beside the kit's",
        "",
        f"This run: {current.run}.",
        "",
        "Each of our cells is simulated beside the kit cell of the same name, both as the rc netlist that "
        "`signoff extract` writes and as its schematic (views/cdl for ours, the kit's sky130_fd_sc_hd.spice "
        f"for the kit's). The corner is {conditions['corner']} of sky130.lib.spice at "
        f"{conditions['temperature']:g} C and {conditions['vdd']:g} V. The input is a straight ramp whose "
        f"{low:.0%} to {high:.0%} time is the middle transition of the kit cell's first cell_rise table in the "
        f"tt Liberty, so that its rail-to-rail time is the transition over {high - low:g}. Every load of that "
        "table's index_2 is a capacitor on an instance of its own, with its own input source and VPWR source "
        "(which also feeds VPB). One transient gives a rising and then a falling input ramp, and each edge has "
        f"a window of {conditions['windows']} from the start of its ramp.",
        "",
        f"Delays are taken at 50% of the supply and output transitions from {low:.0%} to {high:.0%}. The input "
        "capacitance is the charge that the input source delivers over an edge's window, divided by the supply. "
        "The energy of an output edge (E rise, E fall) is what the VPWR source delivers over that window, less "
        "the leakage (the supply current averaged over the last tenth of the window, times the window), and on "
        "the rising output less C_load Vdd², which goes into the load. It can be negative on the falling output, "
        "where charge that the input drives into the pfet gates flows back into VPWR. The area is the LEF SIZE.",
        "",
        "Each of our cells must be no slower than the kit's, both extracted, at every load and on both output edges "
        "(rise is tplh and fall is tphl, so an inverter's rise follows its falling input). An equal delay is not "
        "slower. A D24 cell, for which the kit has no cell, drives 1.5 times each load of the kit's D16 and is "
        "held to the D16 at the original load. Every load and edge where ours is slower needs its row in "
        "signoff/pending (named by our load), and `make check-drive` "
        "holds those rows to reports/drive.tsv. The wiring cost, the extracted delay less the schematic's, is "
        "given in ps and in percent of the schematic delay for both cells and both edges. It is reported and not "
        "judged, because a fast schematic makes the same loss a larger share.",
        "",
        "The summary gives the points where ours is slower, out of every load and edge, and the worst point, "
        "where our delay less the kit's is largest (in ps and in percent of the kit's delay).",
        "",
        summary(current),
        "",
        "## This run",
        "",
    ]
    lines += run_tables(current, "###")

    lines += [
        "### Cross-check",
        "",
        f"One instance of {check['cell']}'s {check['netlist']} netlist at {check['load_pf']:.4g} pF was simulated "
        "again in a deck of its own, whose waveforms ngspice wrote with wrdata. The figures below were computed from "
        "them with numpy, not with ngspice's measurements, and the run stops where the bench's figures differ by more "
        "than the tolerance.",
        "",
        crosscheck_text(check),
        "",
    ]

    if before:
        lines += ["## Before the repair", ""]
        if before.run == current.run:
            lines += ["The figures before the repair (reports/drive_before.tsv) are those of this run, so they are "
                      "not repeated here.", ""]
        else:
            lines += [f"These figures come from reports/drive_before.tsv, of the run {before.run}.", "",
                      summary(before), ""]
            lines += run_tables(before, "###")
    return "\n".join(lines).rstrip("\n") + "\n"
