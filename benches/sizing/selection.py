"""The sizing study's rule: which candidates a cell keeps and which one it takes."""

import math
from dataclasses import dataclass, field

MAX_SITES = 29
BALANCE_LIMIT = 0.10
TIE_PS = 0.05
REFERENCES = ("kit", "nearest")
FIGURES = (
    "load_pf", "transition_ps", "tplh_ps", "tphl_ps", "rise_ps", "fall_ps",
    "cin_rise_ff", "cin_fall_ff", "cin_ramp_rise_ff", "cin_ramp_fall_ff",
    "energy_rise_fj", "energy_fall_fj")

# Loads come back from tables of 7 significant digits.
LOAD_TOLERANCE = 1e-6

# kinds of refusal
FAILED, DRIVE, WIDTH, INPUT, FINGERS, BALANCE = "failed", "drive", "width", "input", "fingers", "balance"


class SelectionError(Exception):
    pass


@dataclass
class Rule:
    cell: str
    kit: str
    nearest: str
    clock: bool
    output_fingers: int | None = None
    # A D24 cell is held to 1.5 times the kit's D16: its loads, currents and input capacitance.
    scale: float = 1.0


@dataclass
class Result:
    cell: str
    candidate: str
    entry: dict
    error: str
    sites: int | None
    area_um2: float | None
    pull_down_ua: float | None
    pull_up_ua: float | None
    extracted: list = field(default_factory=list)
    schematic: list = field(default_factory=list)


@dataclass
class Choice:
    chosen: Result
    balanced: bool
    verdicts: dict


# figures

def middle(rows):
    return rows[len(rows) // 2]


def mean_delay(row):
    return (row["tplh_ps"] + row["tphl_ps"]) / 2


def input_capacitance(row):
    return max(row["cin_rise_ff"], row["cin_fall_ff"])


def balance(rows):
    """The worst rise against fall transition over the loads, as (fraction of the larger, load_pf, rise_ps, fall_ps)."""
    if not rows:
        raise SelectionError("no figures to judge the balance on")
    worst = None
    for row in rows:
        rise, fall = row["rise_ps"], row["fall_ps"]
        if not (rise > 0 and fall > 0):
            raise SelectionError(f"transitions at {row['load_pf']:g} pF are not positive (rise {rise}, fall {fall})")
        fraction = abs(rise - fall) / max(rise, fall)
        if worst is None or fraction > worst[0]:
            worst = (fraction, row["load_pf"], rise, fall)
    return worst


def wiring_losses(extracted, schematic):
    """Extracted less schematic delay at each load and edge, as (ps, fraction of the schematic delay, load_pf, edge)."""
    if not extracted or len(extracted) != len(schematic):
        raise SelectionError("the extracted and schematic figures are not at the same loads")
    losses = []
    for built, drawn in zip(extracted, schematic):
        if not same_load(built["load_pf"], drawn["load_pf"]):
            raise SelectionError(f"extracted load {built['load_pf']:g} pF against schematic {drawn['load_pf']:g} pF")
        for edge, figure in (("rise", "tplh_ps"), ("fall", "tphl_ps")):
            if not drawn[figure] > 0:
                raise SelectionError(f"schematic {figure} at {drawn['load_pf']:g} pF is not positive")
            loss = built[figure] - drawn[figure]
            losses.append((loss, loss / drawn[figure], built["load_pf"], edge))
    return losses


def wiring_cost(extracted, schematic):
    """The largest extracted over schematic delay, less one, over the loads and both edges, as (fraction, load_pf, edge);
    of equal ones, the first."""
    loss, fraction, load, edge = max(wiring_losses(extracted, schematic), key=lambda found: found[1])
    return fraction, load, edge


def wiring_loss(extracted, schematic):
    """The largest extracted less schematic delay over the loads and both edges, as (ps, load_pf, edge)."""
    loss, fraction, load, edge = max(wiring_losses(extracted, schematic), key=lambda found: found[0])
    return loss, load, edge


def slower_edge(rise, fall):
    return "rise" if rise >= fall else "fall"


# checks of the inputs

def same_load(first, second):
    return math.isclose(first, second, rel_tol=LOAD_TOLERANCE)


def check_rows(rows, loads, who, netlist):
    found = [row.get("load_pf") for row in rows]
    if len(found) != len(loads) or not all(
            isinstance(load, (int, float)) and same_load(load, want) for load, want in zip(found, loads)):
        raise SelectionError(f"{who}: the {netlist} figures are at the loads {found}, not {loads}")
    for row in rows:
        for name in FIGURES:
            value = row.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SelectionError(f"{who}: {netlist} figure {name} at {row['load_pf']:g} pF is {value!r}")


def check_reference(rule, kit):
    who = f"{rule.cell}: kit cell {kit.cell}"
    if kit.cell != rule.kit:
        raise SelectionError(f"{rule.cell}: the kit cell is {rule.kit}, not {kit.cell}")
    if kit.error:
        raise SelectionError(f"{who} failed ({kit.error})")
    if not kit.extracted:
        raise SelectionError(f"{who} has no extracted figures")
    check_rows(kit.extracted, [row.get("load_pf") for row in kit.extracted], who, "extracted")
    for name in ("pull_down_ua", "pull_up_ua"):
        value = getattr(kit, name)
        if not isinstance(value, (int, float)) or not value > 0:
            raise SelectionError(f"{who} has no {name} ({value!r})")


def check_candidate(rule, candidate, kit):
    who = f"{rule.cell} candidate {candidate.candidate}"
    if candidate.cell != rule.cell:
        raise SelectionError(f"{who} is a result of {candidate.cell}")
    loads = [rule.scale * row["load_pf"] for row in kit.extracted]
    check_rows(candidate.extracted, loads, who, "extracted")
    check_rows(candidate.schematic, loads, who, "schematic")
    for name in ("sites", "area_um2", "pull_down_ua", "pull_up_ua"):
        if not isinstance(getattr(candidate, name), (int, float)):
            raise SelectionError(f"{who} has no {name}")
    if rule.output_fingers is not None and not isinstance(candidate.entry.get("fingers"), int):
        raise SelectionError(f"{who}: the sizing entry has no finger count")


# the rule

def shown(value, limit, decimals):
    """Value and limit with as many decimals as it takes to tell them apart."""
    for places in range(decimals, decimals + 5):
        texts = f"{value:.{places}f}", f"{limit:.{places}f}"
        if texts[0] != texts[1]:
            return texts
    return f"{value:.{decimals}f}", f"{limit:.{decimals}f}"


def refusals(rule, candidate, kit):
    """The reasons a candidate is refused, each as (kind, text)."""
    if candidate.error:
        return [(FAILED, f"failed: {candidate.error}")]
    check_reference(rule, kit)
    check_candidate(rule, candidate, kit)
    reasons = []

    # drive
    for name, edge in (("pull_down_ua", "pull-down"), ("pull_up_ua", "pull-up")):
        ours, need = getattr(candidate, name), rule.scale * getattr(kit, name)
        if ours < need:
            ours_text, need_text = shown(ours, need, 0)
            if rule.scale == 1:
                reasons.append((DRIVE, f"{edge} {ours_text} uA under the kit's {need_text} uA"))
            else:
                reasons.append((DRIVE, f"{edge} {ours_text} uA under {need_text} uA "
                                       f"({rule.scale:g} times the kit's {getattr(kit, name):.0f} uA)"))

    # width
    if candidate.sites > MAX_SITES:
        reasons.append((WIDTH, f"{candidate.sites} sites wide, over the {MAX_SITES} allowed"))

    # input capacitance at the middle load
    ours, theirs = input_capacitance(middle(candidate.extracted)), input_capacitance(middle(kit.extracted))
    if ours > rule.scale * theirs:
        ours_text, theirs_text = shown(ours, rule.scale * theirs, 2)
        if rule.scale == 1:
            reasons.append((INPUT, f"input capacitance {ours_text} fF over the kit's {theirs_text} fF"))
        else:
            reasons.append((INPUT, f"input capacitance {ours_text} fF over {theirs_text} fF "
                                   f"({rule.scale:g} times the kit's {theirs:.2f} fF)"))

    # output fingers
    fingers = candidate.entry.get("fingers")
    if rule.output_fingers is not None and fingers != rule.output_fingers:
        reasons.append((FINGERS, f"{fingers} output fingers where the cell keeps {rule.output_fingers}"))

    # clock balance
    if rule.clock:
        fraction, load, rise, fall = balance(candidate.extracted)
        if fraction > BALANCE_LIMIT:
            percent, limit = shown(100 * fraction, 100 * BALANCE_LIMIT, 1)
            reasons.append((BALANCE, f"rise and fall transitions {percent}% apart at {load:g} pF "
                                     f"(rise {rise:.1f} ps, fall {fall:.1f} ps)"))
    return reasons


def judge(rule, candidate, kit):
    """The reasons a candidate is refused; an empty list keeps it."""
    return [text for kind, text in refusals(rule, candidate, kit)]


def fastest(kept):
    """Least mean delay at the middle load, within TIE_PS a tie that goes to the smaller area, then the earlier."""
    delays = [mean_delay(middle(result.extracted)) for result in kept]
    least = min(delays)

    # A hair of slack keeps a difference of exactly TIE_PS, read from decimal text, a tie.
    tied = [result for result, delay in zip(kept, delays) if delay - least <= TIE_PS + 1e-9]
    return min(tied, key=lambda result: result.area_um2)


def choose(rule, candidates, kit):
    if not candidates:
        raise SelectionError(f"{rule.cell}: no candidates")
    names = [candidate.candidate for candidate in candidates]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SelectionError(f"{rule.cell}: candidate {repeated[0]} is listed twice")
    check_reference(rule, kit)

    found = {candidate.candidate: refusals(rule, candidate, kit) for candidate in candidates}
    verdicts = {name: [text for kind, text in reasons] for name, reasons in found.items()}
    kept = [candidate for candidate in candidates if not found[candidate.candidate]]
    if kept:
        return Choice(fastest(kept), True, verdicts)

    # A clock cell that cannot balance takes the best-balanced of those that meet the rest.
    unbalanced = [candidate for candidate in candidates
                  if all(kind == BALANCE for kind, text in found[candidate.candidate])]
    if rule.clock and unbalanced:
        best = min(unbalanced, key=lambda candidate: balance(candidate.extracted)[0])
        return Choice(best, False, verdicts)

    summary = "; ".join(f"{name}: {', '.join(reasons)}" for name, reasons in verdicts.items())
    raise SelectionError(f"{rule.cell}: no candidate meets the rule ({summary})")


def verdict(choice, candidate):
    """The verdict and reason of a candidate for the candidate table, as (verdict, reason)."""
    reasons = choice.verdicts[candidate.candidate]
    if candidate.error:
        return "failed", candidate.error
    if candidate.candidate == choice.chosen.candidate:
        return "chosen", ""
    if not reasons:
        return "kept", ""
    return "refused", "; ".join(reasons)


def split(rule, results):
    """A cell's results as (candidates, kit, nearest); where the nearest cell is the kit cell, it may be left out."""
    candidates = [result for result in results if result.candidate not in REFERENCES]
    references = {}
    for name in REFERENCES:
        found = [result for result in results if result.candidate == name]
        if len(found) > 1:
            raise SelectionError(f"{rule.cell}: {len(found)} results for the {name} cell")
        if found:
            references[name] = found[0]
    if "kit" not in references:
        raise SelectionError(f"{rule.cell}: no result for the kit cell {rule.kit}")
    if "nearest" not in references:
        if rule.nearest != rule.kit:
            raise SelectionError(f"{rule.cell}: no result for the nearest cell {rule.nearest}")
        references["nearest"] = references["kit"]
    if references["nearest"].cell != rule.nearest:
        raise SelectionError(f"{rule.cell}: the nearest cell is {rule.nearest}, not {references['nearest'].cell}")
    return candidates, references["kit"], references["nearest"]
