"""reports/sizing.md and the new cells/sizing.toml from the sizing study's results."""

import math
import re
import tomllib

from selection import (
    BALANCE_LIMIT, MAX_SITES, TIE_PS, balance, check_rows, input_capacitance, mean_delay, middle, shown,
    slower_edge, split, verdict, wiring_cost, wiring_loss)

WRITER = "benches/sizing/size.py report"
TOTAL = "total"
COST_KEYS = ("candidates", "transients", "cpu_s")

# figure, heading and decimals of the columns at the middle load
COLUMNS = (
    ("tplh_ps", "tplh (ps)", 1), ("tphl_ps", "tphl (ps)", 1), ("rise_ps", "rise (ps)", 1), ("fall_ps", "fall (ps)", 1),
    ("cin_ff", "Cin (fF)", 2), ("energy_rise_fj", "E rise (fJ)", 1), ("energy_fall_fj", "E fall (fJ)", 1))

# name, heading, figure of a row, unit, decimals, the greatest ratio to the kit cell that the project aims at,
# and whether the kit's figure is taken times the rule's scale
AIMS = (
    ("delay", "delay, worse edge", lambda row: max(row["tplh_ps"], row["tphl_ps"]), "ps", 1, 0.8, False),
    ("output transition", "output transition, worse edge", lambda row: max(row["rise_ps"], row["fall_ps"]), "ps",
     1, 0.7, False),
    ("input capacitance", "input capacitance", input_capacitance, "fF", 2, 1.0, True),
    ("energy", "energy, rise and fall", lambda row: row["energy_rise_fj"] + row["energy_fall_fj"], "fJ", 1, 1.0,
     True),
)
AREA_AIM = 1.25

ENTRY_KEYS = ("fingers", "nfets", "wn", "wp", "gate_contacts", "strap", "source_tabs", "first")
FIRST_KEYS = ("fingers", "nfets", "wn", "wp")
HEADER = re.compile(r"\[\s*([A-Za-z0-9_]+)(\.[A-Za-z0-9_.]+)?\s*\]\s*(#.*)?")


class ReportError(Exception):
    pass


# numbers and cells

def width_text(value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"width {value!r} is not a number")
    rounded = round(value, 3)
    if abs(rounded - value) > 1e-9:
        raise ReportError(f"width {value!r} um is not on the 0.001 um grid")
    text = f"{rounded:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def cell_text(text):
    return " ".join(str(text).split()).replace("|", "\\|")


def figure_cells(row):
    figures = dict(row, cin_ff=input_capacitance(row))
    return [f"{figures[name]:.{decimals}f}" for name, heading, decimals in COLUMNS]


def balance_text(rows):
    fraction, load, rise, fall = balance(rows)
    return f"{100 * fraction:.1f}% {slower_edge(rise, fall)}" if rise != fall else "0.0%"


def cost_text(extracted, schematic):
    fraction, load, edge = wiring_cost(extracted, schematic)
    loss, loss_load, loss_edge = wiring_loss(extracted, schematic)
    return f"{loss:+.1f} ps {loss_edge}, {100 * fraction:+.1f}% {edge}"


def kept_count(choice):
    return sum(1 for reasons in choice.verdicts.values() if not reasons)


def stage_text(stage):
    text = f"{stage['fingers']} x ({width_text(stage['wn'])}, {width_text(stage['wp'])})"
    nfets = stage.get("nfets", stage["fingers"])
    return text if nfets == stage["fingers"] else f"{text}, {nfets} nfets"


# report

def candidate_table(choice, candidates):
    headings = ["candidate", "fingers", "nfets", "wn (um)", "wp (um)", "first stage", "gate contacts", "strap",
                "source tabs", "sites", "area (um²)", "pull-down (uA)", "pull-up (uA)"]
    headings += [heading for name, heading, decimals in COLUMNS]
    headings += ["wiring cost", "balance, schematic", "balance, extracted", "verdict", "reason"]
    sizing, verdicts = 9, 5
    lines = ["| " + " | ".join(headings) + " |",
             "|---" * sizing + "|" + "---:|" * (len(headings) - sizing - verdicts) + "---|" * verdicts]
    for candidate in candidates:
        entry = candidate.entry
        check_entry(entry, f"{candidate.cell} candidate {candidate.candidate}")
        first = entry.get("first")
        cells = [
            candidate.candidate, str(entry["fingers"]), str(entry.get("nfets", entry["fingers"])),
            width_text(entry["wn"]), width_text(entry["wp"]), stage_text(first) if first else "-",
            entry["gate_contacts"], entry["strap"], entry.get("source_tabs", "none")]
        kind, reason = verdict(choice, candidate)
        if candidate.error:
            cells += ["-"] * (len(headings) - len(cells) - 2)
        else:
            cells += [str(candidate.sites), f"{candidate.area_um2:.2f}", f"{candidate.pull_down_ua:.0f}",
                      f"{candidate.pull_up_ua:.0f}"]
            cells += figure_cells(middle(candidate.extracted))
            cells += [cost_text(candidate.extracted, candidate.schematic), balance_text(candidate.schematic),
                      balance_text(candidate.extracted)]
            if kind == "chosen" and not choice.balanced:
                reason = "; ".join(choice.verdicts[candidate.candidate])
        cells += [kind, reason or "-"]
        lines.append("| " + " | ".join(cell_text(cell) for cell in cells) + " |")
    return "\n".join(lines)


def beside_table(rule, chosen, kit, nearest):
    headings = ["cell", "candidate"] + [heading for name, heading, decimals in COLUMNS] + ["area (um²)"]
    lines = ["| " + " | ".join(headings) + " |", "|---|---|" + "---:|" * (len(headings) - 2)]
    rows = [(rule.cell, chosen.candidate, chosen), (kit.cell, "kit", kit)]
    if nearest is not kit:
        rows.append((nearest.cell, "nearest", nearest))
    for cell, name, result in rows:
        cells = [cell, name] + figure_cells(middle(result.extracted)) + [f"{result.area_um2:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def drive_text(rule, chosen, kit):
    """The chosen candidate's saturation currents against the bound of the rule, and its width."""
    times = "" if rule.scale == 1 else f"{rule.scale:g} times "
    bounds = f"{rule.scale * kit.pull_down_ua:.0f} and {rule.scale * kit.pull_up_ua:.0f} uA"
    if rule.scale != 1:
        bounds += f", from the kit cell's {kit.pull_down_ua:.0f} and {kit.pull_up_ua:.0f} uA"
    return (f"{chosen.candidate} sinks {chosen.pull_down_ua:.0f} uA and sources {chosen.pull_up_ua:.0f} uA at "
            f"Vgs = Vds = 1.8 V, against at least {times}the kit cell's ({bounds}), and is {chosen.sites} sites "
            f"wide of the {MAX_SITES} allowed.")


def aim_rows(chosen, kit, scale=1.0):
    """Each aim as (name, heading, ours, kit's, unit, decimals, ratio, greatest ratio); the kit's input
    capacitance, energy and area are taken times the scale."""
    ours, theirs = middle(chosen.extracted), middle(kit.extracted)
    rows = []
    for name, heading, figure, unit, decimals, limit, scaled in AIMS:
        if not figure(theirs) > 0:
            raise ReportError(f"{kit.cell}: the kit's {name} is {figure(theirs):g} {unit}, so no ratio can be taken")
        reference = figure(theirs) * (scale if scaled else 1)
        rows.append((name, heading, figure(ours), reference, unit, decimals, figure(ours) / reference, limit))
    area = kit.area_um2 * scale
    rows.append(("area", "area", chosen.area_um2, area, "um²", 2, chosen.area_um2 / area, AREA_AIM))
    return rows


def aim_table(chosen, kit, scale=1.0):
    kits = "kit's" if scale == 1 else f"kit's, times {scale:g} where it scales"
    lines = [f"| figure | ours | {kits} | ours over the kit's | aim | met |", "|---|---:|---:|---:|---|---|"]
    missed = []
    for name, heading, ours, theirs, unit, decimals, ratio, limit in aim_rows(chosen, kit, scale):
        ratio_text, limit_text = shown(ratio, limit, 2)
        met = ratio <= limit
        if not met:
            missed.append(name)
        lines.append(f"| {heading} ({unit}) | {ours:.{decimals}f} | {theirs:.{decimals}f} | {ratio_text} "
                     f"| at most {limit:g} | {'yes' if met else 'no'} |")
    return "\n".join(lines), missed


def clock_text(rule, choice):
    chosen = choice.chosen
    fraction, load, rise, fall = balance(chosen.extracted)
    figures = f"{100 * fraction:.1f}% apart at {load:g} pF (rise {rise:.1f} ps, fall {fall:.1f} ps)"
    if choice.balanced:
        return f"Its rise and fall transitions are at most {figures}."
    return (f"No candidate of {rule.cell} keeps its rise and fall transitions within {BALANCE_LIMIT:.0%} of the "
            f"larger at every load. The best-balanced of those that meet the other tests, {chosen.candidate}, is "
            f"chosen, with the transitions {figures}. The cell misses the {BALANCE_LIMIT:.0%} rule.")


def cell_section(rule, results, choice):
    candidates, kit, nearest = split(rule, results)
    for name, reference in (("kit", kit), ("nearest", nearest)):
        who = f"{rule.cell}: {name} cell {reference.cell}"
        if reference.error:
            raise ReportError(f"{who} failed ({reference.error})")
        if reference.area_um2 is None:
            raise ReportError(f"{who} has no area")
        check_rows(reference.extracted, [row["load_pf"] for row in kit.extracted], who, "extracted")
    chosen = choice.chosen
    if chosen.candidate not in [candidate.candidate for candidate in candidates]:
        raise ReportError(f"{rule.cell}: the chosen candidate {chosen.candidate} is not among the results")
    row = middle(kit.extracted)
    kept = kept_count(choice)
    load = (f"{row['load_pf']:g} pF" if rule.scale == 1 else
            f"{rule.scale * row['load_pf']:g} pF for ours and {row['load_pf']:g} pF for the kit cell")

    lines = [
        f"## {rule.cell}", "",
        f"The kit cell is {kit.cell}. The input transition is {row['transition_ps']:.1f} ps and the middle load "
        f"{load}. The figures are those of the extracted netlist at the middle load, and the wiring "
        f"cost and the balance are the worst over the loads. {kept} of {len(candidates)} candidates are kept.", "",
        candidate_table(choice, candidates), "",
        f"The chosen candidate is {chosen.candidate}, here beside the kit cell"
        + (" and the nearest cell that the specification names." if nearest is not kit
           else ", which is also the nearest cell that the specification names."), "",
        beside_table(rule, chosen, kit, nearest), ""]

    lines += [drive_text(rule, chosen, kit), ""]

    table, missed = aim_table(chosen, kit, rule.scale)
    lines += ["Its ratios to the kit cell against the project's aims:", "", table, ""]
    if missed:
        names = missed[0] if len(missed) == 1 else ", ".join(missed[:-1]) + " and " + missed[-1]
        lines.append(f"{chosen.candidate} misses the {'aim' if len(missed) == 1 else 'aims'} for {names}.")
    else:
        lines.append(f"{chosen.candidate} meets every aim.")
    if rule.clock:
        lines.append(clock_text(rule, choice))
    return lines + [""]


def summary_table(rules, results, choices):
    lines = ["| cell | kit cell | candidates | kept | chosen | mean delay at the middle load (ps) |",
             "|---|---|---:|---:|---|---:|"]
    for rule in rules:
        candidates, kit, nearest = split(rule, results[rule.cell])
        choice = choices[rule.cell]
        kept = kept_count(choice)
        chosen = choice.chosen.candidate + ("" if choice.balanced else " (unbalanced)")
        lines.append(f"| {rule.cell} | {kit.cell} | {len(candidates)} | {kept} | {chosen} "
                     f"| {mean_delay(middle(choice.chosen.extracted)):.1f} |")
    return "\n".join(lines)


def check_cost(cost, rules):
    for name in [rule.cell for rule in rules] + [TOTAL]:
        entry = cost.get(name)
        if not isinstance(entry, dict) or sorted(entry) != sorted(COST_KEYS):
            raise ReportError(f"the cost of {name} is {entry!r}, not {', '.join(COST_KEYS)}")
        for key in COST_KEYS:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise ReportError(f"the cost of {name} has {key} = {value!r}")
        if entry["candidates"] <= 0:
            raise ReportError(f"the cost of {name} counts no candidates")


def cost_table(cost, rules):
    check_cost(cost, rules)
    lines = ["| cell | candidates | transients, kit cells included | CPU (min) |", "|---|---:|---:|---:|"]
    for name, label in [(rule.cell, rule.cell) for rule in rules] + [(TOTAL, "all")]:
        entry = cost[name]
        lines.append(f"| {label} | {entry['candidates']} | {entry['transients']} | {entry['cpu_s'] / 60:.1f} |")
    return "\n".join(lines)


def rule_text(rules):
    lines = [
        "A candidate is kept when it passes every test below, each against the kit cell of the same name in the "
        "same run.", "",
        "1. It was built, extracted and simulated.",
        "2. Its output stage sinks and sources at least the kit cell's saturation current at tt with "
        "Vgs = Vds = 1.8 V, summed over the devices on the output.",
        f"3. It is at most {MAX_SITES} sites wide.",
        "4. Its input capacitance, the larger of the rising and falling input's at the middle load, is no larger "
        "than the kit cell's.",
        "5. Where a cell must keep its count of output fingers, it keeps it. A finger whose nfet is left out still "
        "counts.",
        f"6. A clock cell's rise and fall transitions differ by at most {BALANCE_LIMIT:.0%} of the larger at every "
        "load.", ""]
    for rule in rules:
        if rule.scale != 1:
            lines += [f"The kit has no cell of the drive of {rule.cell}, so it is held to {rule.kit} at {rule.scale:g} "
                      f"times each of its loads, with {rule.scale:g} times its currents and at most {rule.scale:g} "
                      "times its input capacitance. Its delays are compared with the kit cell's at the kit cell's "
                      "own load.", ""]
    lines += [
        f"Among the kept candidates, the least mean of tplh and tphl at the middle load wins. Means within "
        f"{TIE_PS:g} ps of the least are a tie, which goes to the smaller area and then to the candidate listed "
        "first. Where no candidate of a clock cell passes the balance test, the best-balanced of those refused for "
        "the balance alone is chosen and reported as a miss. Any other cell without a kept candidate stops the "
        "report."]
    return lines


def markdown(run, rules, results, choices, cost):
    for rule in rules:
        if rule.cell not in results or rule.cell not in choices:
            raise ReportError(f"{rule.cell}: no results or no choice")
    lines = [
        f"<!-- Written by {WRITER} from one sizing study run ({run}); do not edit. -->",
        "# Sizing of the cells against the kit's",
        "",
        f"This run: {run}.",
        "",
        "Each cell is sized by a short list of candidates (benches/sizing/candidates.toml). The generator builds "
        "every candidate, `signoff extract` extracts it with rc, and the drive bench's deck (benches/drive) "
        "simulates it at tt beside the kit cell of the same name, which is extracted and simulated the same way. "
        "The input is a ramp at the middle transition of the kit cell's index_1 in the tt Liberty, and the cell "
        "drives every load of its index_2. Every cell is simulated again as its schematic, from views/cdl for ours "
        "and from the kit's SPICE for the kit's. The nearest cell that the specification names is simulated at "
        "the stimulus of the cell being sized.",
        "",
        "The delays, the 20% to 80% output transitions, the input capacitance and the energy per edge are those "
        "of reports/drive.md. The wiring cost at a load is the extracted delay less the schematic delay, in ps, "
        "and that over the schematic delay, in percent, each on the worse edge. The balance at a load is the "
        "difference of the rise and fall transitions over the larger, named by the slower edge. Each is the worst "
        "over the loads in the tables below, so the two figures of the wiring cost may come from different loads.",
        "",
    ]
    lines += rule_text(rules)
    lines += ["", summary_table(rules, results, choices), ""]
    for rule in rules:
        lines += cell_section(rule, results[rule.cell], choices[rule.cell])
    lines += [
        "## Cost", "",
        "Each candidate that builds runs two transients, one on its extracted netlist and one on its schematic, "
        "and one DC deck for its saturation currents. The kit cell and the nearest cell of each cell run the same, "
        "once each, and are counted in that cell's row. The CPU time is that of every process the study started, "
        "builds and extractions included.", "",
        cost_table(cost, rules), ""]
    return "\n".join(lines).rstrip("\n") + "\n"


# sizing file

def check_stage(stage, keys, who):
    unknown = sorted(set(stage) - set(keys))
    if unknown:
        raise ReportError(f"{who}: unknown key {unknown[0]}")
    for key in ("fingers", "wn", "wp"):
        if key not in stage:
            raise ReportError(f"{who}: missing key {key}")
    for key in ("fingers", "nfets"):
        if key in stage and (isinstance(stage[key], bool) or not isinstance(stage[key], int) or stage[key] < 1):
            raise ReportError(f"{who}: {key} = {stage[key]!r} is not a positive whole number")


def check_entry(entry, who):
    check_stage(entry, ENTRY_KEYS, who)
    for key in ("gate_contacts", "strap"):
        if not isinstance(entry.get(key), str):
            raise ReportError(f"{who}: missing key {key}")
    if "first" in entry:
        if not isinstance(entry["first"], dict):
            raise ReportError(f"{who}: first is not a table")
        check_stage(entry["first"], FIRST_KEYS, f"{who}, first stage")


def entry_text(cell, entry):
    check_entry(entry, f"{cell} entry")
    lines = [f"[{cell}]", f"fingers = {entry['fingers']}"]
    if entry.get("nfets", entry["fingers"]) != entry["fingers"]:
        lines.append(f"nfets = {entry['nfets']}")
    lines += [f"wn = {width_text(entry['wn'])}", f"wp = {width_text(entry['wp'])}",
              f"gate_contacts = \"{entry['gate_contacts']}\"", f"strap = \"{entry['strap']}\""]
    if entry.get("source_tabs", "none") != "none":
        lines.append(f"source_tabs = \"{entry['source_tabs']}\"")
    first = entry.get("first")
    if first is not None:
        lines += ["", f"[{cell}.first]", f"fingers = {first['fingers']}"]
        if first.get("nfets", first["fingers"]) != first["fingers"]:
            lines.append(f"nfets = {first['nfets']}")
        lines += [f"wn = {width_text(first['wn'])}", f"wp = {width_text(first['wp'])}"]
    return "\n".join(lines)


def old_entries(old_text):
    """The old file's entries, as {cell: text} in file order, with the comments just above each entry."""
    try:
        tomllib.loads(old_text)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"the old sizing file is unreadable ({error})")
    entries = {}
    current = None
    pending = []
    for number, line in enumerate(old_text.splitlines(), start=1):
        stripped = line.strip()
        header = HEADER.fullmatch(stripped)
        if header:
            cell = header.group(1)
            if cell != current:
                if cell in entries:
                    raise ReportError(f"old sizing file, line {number}: {cell} is split in two places")
                entries[cell] = []
                current = cell
            entries[cell] += pending + [line]
            pending = []
        elif current is None:
            if stripped and not stripped.startswith("#"):
                raise ReportError(f"old sizing file, line {number}: a key outside every cell's table")
        elif not stripped or stripped.startswith("#"):
            if pending or not stripped:
                pending.append(line)
            else:
                entries[current].append(line)
        else:
            entries[current] += pending + [line]
            pending = []
    if current is not None:
        entries[current] += pending

    # Blank lines around an entry belong to no entry.
    texts = {}
    for cell, lines in entries.items():
        while lines and not lines[0].strip():
            lines.pop(0)
        while lines and not lines[-1].strip():
            lines.pop()
        texts[cell] = "\n".join(lines)
    return texts


def sizing_toml(run, choices, rules, old_text):
    old = old_entries(old_text)
    lines = [
        f"# Written by {WRITER}, the cells chosen in reports/sizing.md (run: {run}).",
        "# fingers: gates, one in each row of a column, the last column lower only where odd;",
        "# nfets: the fingers that carry an nfet, counted from the left, where fewer than fingers;",
        "# wn, wp: width of each finger's nfet and pfet in um; source_tabs: met1 tabs on the pfet",
        "# sources where given. A buffer's table `first` gives its first stage the same way.",
    ]
    sized = set()
    for rule in rules:
        if rule.cell not in choices:
            raise ReportError(f"{rule.cell}: no choice to write")
        choice = choices[rule.cell]
        if choice.chosen.cell != rule.cell:
            raise ReportError(f"{rule.cell}: the chosen result is of {choice.chosen.cell}")
        lines += ["", entry_text(rule.cell, choice.chosen.entry)]
        sized.add(rule.cell)
    for cell, text in old.items():
        if cell not in sized:
            lines += ["", text]
    text = "\n".join(lines) + "\n"
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"the new sizing file is unreadable ({error})")
    return text

