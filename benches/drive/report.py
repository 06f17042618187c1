"""Figure tables of the drive bench, wiring cost and reports/drive.md."""

import math
import re
from dataclasses import dataclass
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


class TableError(Exception):
    pass


@dataclass
class Table:
    writer: str
    run: str
    rows: list

    def pairs(self):
        return list(dict.fromkeys(row["pair"] for row in self.rows))

    def side(self, pair, side, netlist):
        return [row for row in self.rows if (row["pair"], row["side"], row["netlist"]) == (pair, side, netlist)]

    def cell(self, pair, side):
        return self.side(pair, side, KINDS[0])[0]["cell"]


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
    for number, line in enumerate(lines[1:], start=3):
        fields = line.split("\t")
        if len(fields) != len(FIELDS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(FIELDS)}")
        row = dict(zip(TEXT_FIELDS, fields))
        if row["side"] not in SIDES or row["netlist"] not in KINDS:
            raise TableError(f"{path}:{number}: unknown side {row['side']!r} or netlist {row['netlist']!r}")
        for field, text in zip(NUMBER_FIELDS, fields[len(TEXT_FIELDS):]):
            row[field] = finite(text, path, number)
        rows.append(row)
    table = Table(writer, run, rows)
    if not rows:
        raise TableError(f"{path}: no figures")

    # every pair has both sides and both netlists, at the same loads
    for pair in table.pairs():
        loads = None
        for side in SIDES:
            cells = {row["cell"] for netlist in KINDS for row in table.side(pair, side, netlist)}
            if len(cells) != 1:
                raise TableError(f"{path}: pair {pair} has {len(cells)} cells on side {side}, not one")
            for netlist in KINDS:
                found = [row["load_pf"] for row in table.side(pair, side, netlist)]
                if loads is None:
                    loads = found
                if not found or found != loads:
                    raise TableError(f"{path}: pair {pair}, {side} {netlist} netlist is not at the loads {loads}")
    return table


# wiring cost

def load_wiring_cost(extracted, schematic):
    """Extracted over schematic delay, less one, on the worse edge, as (cost, edge)."""
    costs = []
    for edge, figure in (("rise", "tplh_ps"), ("fall", "tphl_ps")):
        if not schematic[figure] > 0:
            raise TableError(
                f"schematic {figure} of {schematic['cell']} at {schematic['load_pf']:g} pF is not positive")
        costs.append((extracted[figure] / schematic[figure] - 1, edge))
    return max(costs, key=lambda cost: cost[0])


def load_costs(extracted_rows, schematic_rows):
    """The wiring cost at each load, as a list of (load_pf, (cost, edge))."""
    if not extracted_rows or len(extracted_rows) != len(schematic_rows):
        raise TableError("the extracted and schematic figures are not at the same loads")
    costs = []
    for extracted, schematic in zip(extracted_rows, schematic_rows):
        if extracted["load_pf"] != schematic["load_pf"]:
            raise TableError(
                f"extracted load {extracted['load_pf']:g} pF against schematic {schematic['load_pf']:g} pF")
        costs.append((extracted["load_pf"], load_wiring_cost(extracted, schematic)))
    return costs


def cell_wiring_cost(extracted_rows, schematic_rows):
    """The largest wiring cost over the loads, as (cost, edge, load_pf)."""
    load, (cost, edge) = max(load_costs(extracted_rows, schematic_rows), key=lambda item: item[1][0])
    return cost, edge, load


def against_kit(table, pair):
    """Per load: our wiring cost, the kit's, and whether ours is no larger, as a list of rows."""
    costs = {}
    for side in SIDES:
        try:
            costs[side] = load_costs(table.side(pair, side, "extracted"), table.side(pair, side, "schematic"))
        except TableError as error:
            raise TableError(f"{pair}, {side}: {error}")
    if [load for load, cost in costs["ours"]] != [load for load, cost in costs["kit"]]:
        raise TableError(f"{pair}: our loads and the kit's differ")
    rows = []
    for (load, ours), (_, kit) in zip(costs["ours"], costs["kit"]):
        rows.append({"load_pf": load, "ours": ours, "kit": kit, "no_larger": ours[0] <= kit[0]})
    return rows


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

def cost_text(cost):
    value, edge, load = cost
    return f"{100 * value:+.1f}% at {load:.4g} pF ({edge})"


def pair_table(table, pair):
    lines = [
        "| load (pF) | cell | " + " | ".join(heading for figure, heading, decimals in COLUMNS) + " | wiring cost |",
        "|---:|---|" + "---:|" * len(COLUMNS) + "---:|",
    ]
    sides = {side: (table.side(pair, side, "extracted"), table.side(pair, side, "schematic")) for side in SIDES}
    for index, load in enumerate(row["load_pf"] for row in sides["ours"][0]):
        for side in SIDES:
            extracted, schematic = (rows[index] for rows in sides[side])
            cost, edge = load_wiring_cost(extracted, schematic)
            figures = " | ".join(
                f"{extracted[figure]:.{decimals}f} / {schematic[figure]:.{decimals}f}"
                for figure, heading, decimals in COLUMNS)
            first = f"{load:.4g}" if side == SIDES[0] else ""
            lines.append(f"| {first} | {side} | {figures} | {100 * cost:+.1f}% {edge} |")
    return "\n".join(lines)


def comparison_table(table, pair):
    rows = against_kit(table, pair)
    lines = [
        "| load (pF) | ours | kit | ours no larger |",
        "|---:|---:|---:|---|",
    ]
    for row in rows:
        (ours, ours_edge), (kit, kit_edge) = row["ours"], row["kit"]
        lines.append(f"| {row['load_pf']:.4g} | {100 * ours:+.1f}% {ours_edge} | {100 * kit:+.1f}% {kit_edge} "
                     f"| {'yes' if row['no_larger'] else 'no'} |")
    met = sum(row["no_larger"] for row in rows)
    return "\n".join(lines), f"Ours is no larger at {met} of {len(rows)} loads."


def run_tables(table, level):
    lines = []
    for pair in table.pairs():
        ours, kit = table.cell(pair, "ours"), table.cell(pair, "kit")
        transition = table.side(pair, "ours", "extracted")[0]["transition_ps"]
        comparison, count = comparison_table(table, pair)
        lines += [
            f"{level} {ours} beside {kit}", "",
            f"Input transition {transition:.1f} ps. Each entry gives the extracted netlist's figure and then "
            "the schematic's.", "",
            pair_table(table, pair), "",
            f"Wiring cost of {ours} against {kit}, load by load, each on its worse edge. {count}", "",
            comparison, ""]
    return lines


def side_cost(table, cell):
    rows = [row for row in table.rows if row["cell"] == cell]
    if not rows:
        return "not in that run"
    pair, side = rows[0]["pair"], rows[0]["side"]
    return cost_text(cell_wiring_cost(table.side(pair, side, "extracted"), table.side(pair, side, "schematic")))


def summary(current, before):
    heading = "| cell | area (um²) | wiring cost, this run |"
    rule = "|---|---:|---|"
    if before:
        heading += " wiring cost, before the repair |"
        rule += "---|"
    lines = [heading, rule]
    for pair in current.pairs():
        for side in SIDES:
            cell = current.cell(pair, side)
            area = current.side(pair, side, "extracted")[0]["area_um2"]
            line = f"| {cell} | {area:.2f} | {side_cost(current, cell)} |"
            if before:
                line += f" {side_cost(before, cell)} |"
            lines.append(line)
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
        "where charge that the input drives into the pfet gates flows back into VPWR. The wiring cost at a load "
        "is the extracted delay over the schematic delay, less one, on the worse of the two edges, and a cell's "
        "wiring cost is the largest over the loads. The area is the LEF SIZE.",
        "",
        summary(current, before),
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
            lines += [f"These figures come from reports/drive_before.tsv, of the run {before.run}.", ""]
            lines += run_tables(before, "###")
    return "\n".join(lines).rstrip("\n") + "\n"
