"""Tests of the sizing study's rule and report (benches/sizing) on Results built here; no ngspice runs."""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sizing_select"
sys.path.insert(0, str(ROOT / "benches" / "sizing"))

import selection  # noqa: E402
import sizing_report  # noqa: E402
from selection import Result, Rule, SelectionError  # noqa: E402

LOADS = [0.001, 0.01, 0.1]
INV = Rule("widedrive__inv_8", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_16", clock=False)
CLKBUF = Rule("widedrive__clkbuf_16", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__clkbuf_16", clock=True,
              output_fingers=16)
INV_ENTRY = {"fingers": 10, "wn": 0.465, "wp": 0.825, "gate_contacts": "both", "strap": "met1"}
CLKBUF_ENTRY = {"fingers": 16, "nfets": 14, "wn": 0.42, "wp": 1.165, "gate_contacts": "both", "strap": "met1",
                "source_tabs": "met1", "first": {"fingers": 3, "nfets": 2, "wn": 0.42, "wp": 1.165}}


def rows(tplh=100.0, tphl=100.0, rise=50.0, fall=50.0, cin=7.0, loads=LOADS):
    """Figures at each load, as given at the middle load, with the transitions balanced at the others."""
    figures = []
    for index, load in enumerate(loads):
        other = index != len(loads) // 2
        figures.append({
            "load_pf": load, "transition_ps": 122.5, "tplh_ps": tplh, "tphl_ps": tphl,
            "rise_ps": rise, "fall_ps": rise if other else fall, "cin_rise_ff": cin, "cin_fall_ff": cin - 0.01,
            "cin_ramp_rise_ff": cin - 1, "cin_ramp_fall_ff": cin - 1, "energy_rise_fj": 50.0,
            "energy_fall_fj": -10.0})
    return figures


def candidate(name, rule=INV, entry=INV_ENTRY, sites=6, area=15.01, down=2500.0, up=1500.0, error="",
              extracted=None, schematic=None, **figures):
    if error:
        return Result(rule.cell, name, dict(entry), error, None, None, None, None, [], [])
    extracted = rows(**figures) if extracted is None else extracted
    if schematic is None:
        schematic = [dict(row, tplh_ps=row["tplh_ps"] / 1.2, tphl_ps=row["tphl_ps"] / 1.1) for row in extracted]
    return Result(rule.cell, name, dict(entry), "", sites, area, down, up, extracted, schematic)


def kit(rule=INV, down=2400.0, up=1100.0, cin=7.34, area=11.26, **figures):
    figures = dict(dict(tplh=160.0, tphl=95.0, rise=140.0, fall=70.0), **figures)
    extracted = rows(cin=cin, **figures)
    return Result(rule.kit, "kit", {}, "", None, area, down, up, extracted, [dict(row) for row in extracted])


def nearest(rule=INV):
    extracted = rows(tplh=90.0, tphl=60.0, rise=70.0, fall=40.0, cin=35.0)
    return Result(rule.nearest, "nearest", {}, "", None, 20.02, 4800.0, 2200.0, extracted, list(extracted))


def chosen_name(rule, candidates, reference=None):
    return selection.choose(rule, candidates, reference or kit(rule)).chosen.candidate


# choosing among the kept

@pytest.mark.parametrize("order", [1, -1])
def test_the_faster_is_chosen_in_either_order(order):
    candidates = [candidate("slow", tplh=100.0, tphl=90.2), candidate("fast", tplh=100.0, tphl=90.0, area=30.0)]
    assert chosen_name(INV, candidates[::order]) == "fast"


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_within_a_twentieth_of_a_ps_goes_to_the_smaller_area(order):
    candidates = [candidate("fast", tplh=100.0, tphl=90.0, area=20.0),
                  candidate("small", tplh=100.0, tphl=90.1, area=15.0)]
    assert chosen_name(INV, candidates[::order]) == "small"


@pytest.mark.parametrize("order", [1, -1])
def test_just_past_the_tie_the_faster_wins_over_the_smaller(order):
    candidates = [candidate("fast", tplh=100.0, tphl=90.0, area=20.0),
                  candidate("small", tplh=100.0, tphl=90.12, area=15.0)]
    assert chosen_name(INV, candidates[::order]) == "fast"


def test_a_tie_of_equal_area_goes_to_the_earlier():
    candidates = [candidate("first", tphl=90.02), candidate("second", tphl=90.0)]
    assert chosen_name(INV, candidates) == "first"
    assert chosen_name(INV, candidates[::-1]) == "second"


def test_the_delay_is_taken_at_the_middle_load():
    heavy = rows(tplh=100.0, tphl=90.0)
    heavy[-1] = dict(heavy[-1], tplh_ps=1000.0)
    candidates = [candidate("light_middle", extracted=heavy), candidate("plain", tplh=100.0, tphl=95.0)]
    assert chosen_name(INV, candidates) == "light_middle"


# output fingers (design review R19)

def test_a_finger_without_its_nfet_still_counts():
    kept = candidate("n14", CLKBUF, CLKBUF_ENTRY)
    assert selection.judge(CLKBUF, kept, kit(CLKBUF, rise=50.0, fall=50.0)) == []


def test_fifteen_output_fingers_are_refused():
    short = candidate("f15", CLKBUF, dict(CLKBUF_ENTRY, fingers=15, nfets=15))
    assert selection.judge(CLKBUF, short, kit(CLKBUF)) == ["15 output fingers where the cell keeps 16"]


# clock balance

@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_balance_just_past_ten_percent_is_refused(slower):
    rise, fall = (100.0, 89.9) if slower == "rise" else (89.9, 100.0)
    reasons = selection.judge(CLKBUF, candidate("off", CLKBUF, CLKBUF_ENTRY, rise=rise, fall=fall), kit(CLKBUF))
    assert reasons == [f"rise and fall transitions 10.1% apart at 0.01 pF (rise {rise:.1f} ps, fall {fall:.1f} ps)"]


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_balance_just_inside_ten_percent_is_kept(slower):
    rise, fall = (100.0, 90.1) if slower == "rise" else (90.1, 100.0)
    assert selection.judge(CLKBUF, candidate("on", CLKBUF, CLKBUF_ENTRY, rise=rise, fall=fall), kit(CLKBUF)) == []


def test_balance_is_judged_at_every_load():
    figures = rows(rise=50.0, fall=50.0)
    figures[0] = dict(figures[0], rise_ps=20.0, fall_ps=17.0)
    reasons = selection.judge(CLKBUF, candidate("light", CLKBUF, CLKBUF_ENTRY, extracted=figures), kit(CLKBUF))
    assert reasons == ["rise and fall transitions 15.0% apart at 0.001 pF (rise 20.0 ps, fall 17.0 ps)"]


def test_balance_of_a_non_clock_cell_is_not_judged():
    assert selection.judge(INV, candidate("uneven", rise=100.0, fall=50.0), kit()) == []


def test_balance_takes_the_worst_load_in_either_order():
    figures = rows(rise=50.0, fall=50.0)
    figures[0] = dict(figures[0], rise_ps=20.0, fall_ps=18.0)
    figures[2] = dict(figures[2], rise_ps=80.0, fall_ps=100.0)
    assert selection.balance(figures) == (pytest.approx(0.2), 0.1, 80.0, 100.0)
    assert selection.balance(figures[::-1]) == (pytest.approx(0.2), 0.1, 80.0, 100.0)


# input capacitance, drive and width

def test_input_capacitance_just_over_the_kit_is_refused_and_equal_is_kept():
    reference = kit(cin=7.34)
    assert selection.judge(INV, candidate("equal", cin=7.34), reference) == []
    over = selection.judge(INV, candidate("over", cin=7.341), reference)
    assert over == ["input capacitance 7.341 fF over the kit's 7.340 fF"]


def test_input_capacitance_takes_the_larger_edge():
    figures = rows(cin=7.0)
    figures[1] = dict(figures[1], cin_fall_ff=7.5)
    assert selection.judge(INV, candidate("fall", extracted=figures), kit(cin=7.34)) == [
        "input capacitance 7.50 fF over the kit's 7.34 fF"]


@pytest.mark.parametrize("down, up, reason", [
    (2399.9, 1100.0, "pull-down 2399.9 uA under the kit's 2400.0 uA"),
    (2400.0, 1099.9, "pull-up 1099.9 uA under the kit's 1100.0 uA"),
])
def test_just_under_the_drive_is_refused(down, up, reason):
    assert selection.judge(INV, candidate("weak", down=down, up=up), kit(down=2400.0, up=1100.0)) == [reason]


def test_equal_drive_is_kept():
    assert selection.judge(INV, candidate("equal", down=2400.0, up=1100.0), kit(down=2400.0, up=1100.0)) == []


D24 = Rule("widedrive__inv_24", "sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__inv_16", clock=False, scale=1.5)
SCALED = [1.5 * load for load in LOADS]


def test_a_scale_raises_the_drive_bound():
    weak = Result(D24.cell, "weak", dict(INV_ENTRY), "", 6, 15.0, 3599.0, 1650.0, rows(loads=SCALED),
                  rows(loads=SCALED))
    assert selection.judge(D24, weak, kit(D24, down=2400.0, up=1100.0)) == [
        "pull-down 3599 uA under 3600 uA (1.5 times the kit's 2400 uA)"]


@pytest.mark.parametrize("cin, reasons", [
    (11.01, []),
    (11.02, ["input capacitance 11.02 fF over 11.01 fF (1.5 times the kit's 7.34 fF)"]),
])
def test_a_scale_raises_the_input_capacitance_bound(cin, reasons):
    ours = Result(D24.cell, "ours", dict(INV_ENTRY), "", 16, 40.0, 3600.0, 1650.0, rows(cin=cin, loads=SCALED),
                  rows(cin=cin, loads=SCALED))
    assert selection.judge(D24, ours, kit(D24, down=2400.0, up=1100.0, cin=7.34)) == reasons


def test_a_scaled_cell_must_run_at_the_scaled_loads():
    unscaled = Result(D24.cell, "unscaled", dict(INV_ENTRY), "", 16, 40.0, 3600.0, 1650.0, rows(), rows())
    with pytest.raises(SelectionError, match="figures are at the loads"):
        selection.judge(D24, unscaled, kit(D24))
    plain = Result(INV.cell, "scaled", dict(INV_ENTRY), "", 6, 15.0, 2500.0, 1500.0, rows(loads=SCALED),
                   rows(loads=SCALED))
    with pytest.raises(SelectionError, match="figures are at the loads"):
        selection.judge(INV, plain, kit())


def test_thirty_sites_are_refused_and_twenty_nine_kept():
    assert selection.judge(INV, candidate("wide", sites=30), kit()) == ["30 sites wide, over the 29 allowed"]
    assert selection.judge(INV, candidate("fits", sites=29), kit()) == []


def test_every_reason_is_given_in_the_rule_order():
    wide = candidate("bad", CLKBUF, dict(CLKBUF_ENTRY, fingers=15), sites=30, down=1.0, up=1.0, cin=9.0,
                     rise=100.0, fall=50.0)
    kinds = [kind for kind, text in selection.refusals(CLKBUF, wide, kit(CLKBUF))]
    assert kinds == ["drive", "drive", "width", "input", "fingers", "balance"]


# failures and misses

def test_a_failed_candidate_stays_with_its_error():
    failed = candidate("broken", error="build: unknown key nfets")
    choice = selection.choose(INV, [failed, candidate("plain")], kit())
    assert choice.verdicts["broken"] == ["failed: build: unknown key nfets"]
    assert selection.verdict(choice, failed) == ("failed", "build: unknown key nfets")
    assert choice.chosen.candidate == "plain"

    text = sizing_report.markdown("run 1", [INV], {INV.cell: [failed, candidate("plain"), kit(), nearest()]},
                                  {INV.cell: choice}, cost())
    line = next(line for line in text.splitlines() if line.startswith("| broken |"))
    assert "| failed | build: unknown key nfets |" in line


@pytest.mark.parametrize("order", [1, -1])
def test_a_clock_cell_that_cannot_balance_takes_the_best_balanced(order):
    candidates = [
        candidate("twelve", CLKBUF, CLKBUF_ENTRY, rise=100.0, fall=88.0),
        candidate("eleven", CLKBUF, CLKBUF_ENTRY, rise=100.0, fall=89.0, tplh=200.0),
        candidate("weak_but_even", CLKBUF, CLKBUF_ENTRY, rise=100.0, fall=99.0, down=1.0),
    ]
    choice = selection.choose(CLKBUF, candidates[::order], kit(CLKBUF))
    assert (choice.chosen.candidate, choice.balanced) == ("eleven", False)
    assert selection.verdict(choice, choice.chosen) == ("chosen", "")


def test_a_balanced_clock_cell_is_chosen_as_balanced():
    choice = selection.choose(CLKBUF, [candidate("even", CLKBUF, CLKBUF_ENTRY)], kit(CLKBUF))
    assert (choice.chosen.candidate, choice.balanced) == ("even", True)


def test_a_cell_with_no_drivable_candidate_stops_naming_the_cell():
    candidates = [candidate("weak", CLKBUF, CLKBUF_ENTRY, down=1.0, rise=100.0, fall=80.0),
                  candidate("broken", CLKBUF, CLKBUF_ENTRY, error="extract: no netlist")]
    with pytest.raises(SelectionError, match="widedrive__clkbuf_16: no candidate meets the rule"):
        selection.choose(CLKBUF, candidates, kit(CLKBUF))


def test_a_non_clock_cell_with_none_kept_stops():
    with pytest.raises(SelectionError, match="widedrive__inv_8: no candidate meets the rule"):
        selection.choose(INV, [candidate("wide", sites=30)], kit())


# inputs that must stop

def test_loads_other_than_the_kit_stop_naming_the_candidate():
    moved = candidate("moved", extracted=rows(loads=[0.001, 0.01, 0.2]))
    with pytest.raises(SelectionError, match="widedrive__inv_8 candidate moved: the extracted figures are at"):
        selection.choose(INV, [candidate("plain"), moved], kit())
    short = candidate("short", schematic=rows(loads=LOADS[:2]))
    with pytest.raises(SelectionError, match="candidate short: the schematic figures are at"):
        selection.judge(INV, short, kit())


def test_a_missing_figure_stops():
    figures = rows()
    del figures[1]["rise_ps"]
    with pytest.raises(SelectionError, match="candidate holed: extracted figure rise_ps at 0.01 pF is None"):
        selection.judge(INV, candidate("holed", extracted=figures), kit())


def test_a_figure_that_is_not_a_number_stops():
    figures = rows()
    figures[2]["tphl_ps"] = float("nan")
    with pytest.raises(SelectionError, match="candidate garbled: extracted figure tphl_ps at 0.1 pF is nan"):
        selection.judge(INV, candidate("garbled", extracted=figures), kit())


def test_a_candidate_without_its_drive_stops():
    with pytest.raises(SelectionError, match="candidate blank has no pull_up_ua"):
        selection.judge(INV, candidate("blank", up=None), kit())


def test_a_failed_kit_cell_and_a_repeated_name_stop():
    broken = Result(INV.kit, "kit", {}, "simulate: ngspice exited with 1", None, None, None, None, [], [])
    with pytest.raises(SelectionError, match="kit cell sky130_fd_sc_hd__inv_8 failed"):
        selection.choose(INV, [candidate("plain")], broken)
    with pytest.raises(SelectionError, match="candidate plain is listed twice"):
        selection.choose(INV, [candidate("plain"), candidate("plain")], kit())


# wiring cost

def delays(load, tplh, tphl):
    return {"load_pf": load, "tplh_ps": tplh, "tphl_ps": tphl}


@pytest.mark.parametrize("order", [1, -1])
def test_wiring_cost_is_the_worst_edge_and_load(order):
    extracted = [delays(0.001, 12.0, 10.0), delays(0.01, 20.0, 26.0), delays(0.1, 105.0, 100.0)]
    schematic = [delays(0.001, 10.0, 10.0), delays(0.01, 20.0, 20.0), delays(0.1, 100.0, 100.0)]
    cost = selection.wiring_cost(extracted[::order], schematic[::order])
    assert cost == (pytest.approx(0.3), 0.01, "fall")


@pytest.mark.parametrize("order", [1, -1])
def test_wiring_loss_in_ps_is_the_worst_edge_and_load(order):
    extracted = [delays(0.001, 12.0, 10.0), delays(0.01, 20.0, 26.0), delays(0.1, 105.0, 107.5)]
    schematic = [delays(0.001, 10.0, 10.0), delays(0.01, 20.0, 20.0), delays(0.1, 100.0, 100.0)]
    assert selection.wiring_loss(extracted[::order], schematic[::order]) == (pytest.approx(7.5), 0.1, "fall")
    assert selection.wiring_cost(extracted[::order], schematic[::order]) == (pytest.approx(0.3), 0.01, "fall")
    assert sizing_report.cost_text(extracted, schematic) == "+7.5 ps fall, +30.0% fall"


def test_wiring_cost_on_unequal_loads_stops():
    with pytest.raises(SelectionError, match="extracted load 0.01 pF against schematic 0.02 pF"):
        selection.wiring_cost([delays(0.01, 1.0, 1.0)], [delays(0.02, 1.0, 1.0)])


# report

def cost(**changes):
    figures = {INV.cell: {"candidates": 3, "transients": 6, "cpu_s": 360.0},
               CLKBUF.cell: {"candidates": 2, "transients": 4, "cpu_s": 240.0},
               sizing_report.TOTAL: {"candidates": 5, "transients": 18, "cpu_s": 900.0}}
    figures.update(changes)
    return figures


def study():
    inv = [candidate("present"), candidate("lower", entry=dict(INV_ENTRY, gate_contacts="lower"), tplh=99.0, tphl=95.0),
           candidate("broken", error="build: unknown key source_tabs | twice")]
    clkbuf = [candidate("n14", CLKBUF, CLKBUF_ENTRY, rise=100.0, fall=88.0, sites=12, area=30.03),
              candidate("n16", CLKBUF, dict(CLKBUF_ENTRY, nfets=16), rise=100.0, fall=85.0)]
    results = {INV.cell: inv + [kit(), nearest()], CLKBUF.cell: clkbuf + [kit(CLKBUF)]}
    choices = {rule.cell: selection.choose(rule, *selection.split(rule, results[rule.cell])[:2])
               for rule in (INV, CLKBUF)}
    return results, choices


def test_the_report_names_every_candidate_and_its_verdict():
    results, choices = study()
    text = sizing_report.markdown("commit abc1234, ngspice-45", [INV, CLKBUF], results, choices, cost())
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Written by benches/sizing/size.py report") and "commit abc1234" in lines[0]
    for name, kind in (("present", "kept"), ("lower", "chosen"), ("broken", "failed"), ("n14", "chosen"),
                       ("n16", "refused")):
        row = next(line for line in lines if line.startswith(f"| {name} |"))
        assert f"| {kind} |" in row
    assert "| broken | 10 | 10 | 0.465 | 0.825 | - | both | met1 | none |" in text
    assert "build: unknown key source_tabs \\| twice" in text
    assert "| n14 | 16 | 14 | 0.42 | 1.165 | 3 x (0.42, 1.165), 2 nfets | both | met1 | met1 |" in text
    assert "The cell misses the 10% rule." in text and "12.0% apart at 0.01 pF" in text
    assert "| sky130_fd_sc_hd__inv_16 | nearest |" in text
    assert "| all | 5 | 18 | 15.0 |" in text


def test_the_report_states_the_aims_that_are_missed():
    results, choices = study()
    text = sizing_report.markdown("run 1", [INV], results, choices, cost())
    # lower against the kit: delay 99.0 and 160.0 ps, transition 50.0 and 140.0 ps, input 7.00 and 7.34 fF,
    # energy equal, area 15.01 and 11.26 um²
    assert "| delay, worse edge (ps) | 99.0 | 160.0 | 0.62 | at most 0.8 | yes |" in text
    assert "| area (um²) | 15.01 | 11.26 | 1.33 | at most 1.25 | no |" in text
    assert "lower misses the aim for area." in text


def test_a_scaled_cell_takes_the_kit_figures_times_its_scale():
    chosen = Result(D24.cell, "chosen", dict(INV_ENTRY), "", 16, 30.0, 3600.0, 1650.0, rows(cin=11.0, loads=SCALED),
                    rows(cin=11.0, loads=SCALED))
    table, missed = sizing_report.aim_table(chosen, kit(D24, cin=7.34, area=20.0), D24.scale)
    assert "| figure | ours | kit's, times 1.5 where it scales |" in table
    # delays against the kit's own; input capacitance 11.00 against 1.5 times 7.34; area 30 against 1.5 times 20
    assert "| delay, worse edge (ps) | 100.0 | 160.0 | 0.62 | at most 0.8 | yes |" in table
    assert "| input capacitance (fF) | 11.00 | 11.01 | 0.999 | at most 1 | yes |" in table
    assert "| area (um²) | 30.00 | 30.00 | 1.00 | at most 1.25 | yes |" in table
    assert missed == []
    assert sizing_report.drive_text(D24, chosen, kit(D24, down=2400.0, up=1100.0)) == (
        "chosen sinks 3600 uA and sources 1650 uA at Vgs = Vds = 1.8 V, against at least 1.5 times the kit cell's "
        "(3600 and 1650 uA, from the kit cell's 2400 and 1100 uA), and is 16 sites wide of the 29 allowed.")
    assert sizing_report.drive_text(INV, candidate("plain"), kit()) == (
        "plain sinks 2500 uA and sources 1500 uA at Vgs = Vds = 1.8 V, against at least the kit cell's "
        "(2400 and 1100 uA), and is 6 sites wide of the 29 allowed.")
    text = "\n".join(sizing_report.rule_text([INV, D24]))
    assert "held to sky130_fd_sc_hd__inv_16 at 1.5 times each of its loads" in text
    assert "widedrive__inv_8" not in text


@pytest.mark.parametrize("tplh, tphl, ratio, met", [
    (128.0, 90.0, "0.80", "yes"), (90.0, 128.0, "0.80", "yes"), (128.2, 90.0, "0.801", "no"),
    (90.0, 128.2, "0.801", "no")])
def test_the_delay_aim_takes_the_worse_edge(tplh, tphl, ratio, met):
    chosen = candidate("chosen", tplh=tplh, tphl=tphl)
    table, missed = sizing_report.aim_table(chosen, kit(tplh=160.0, tphl=100.0))
    assert f"| delay, worse edge (ps) | {max(tplh, tphl):.1f} | 160.0 | {ratio} | at most 0.8 | {met} |" in table
    assert ("delay" in missed) == (met == "no")


def test_several_missed_aims_are_named_together():
    results, choices = study()
    text = sizing_report.markdown("run 1", [CLKBUF], results, choices, cost())
    assert "n14 misses the aims for output transition and area." in text


def test_a_nearest_cell_at_other_loads_stops_the_report():
    results, choices = study()
    moved = nearest()
    moved.extracted = rows(loads=LOADS[:2])
    results[INV.cell][-1] = moved
    with pytest.raises(SelectionError, match="nearest cell sky130_fd_sc_hd__inv_16: the extracted figures are at"):
        sizing_report.markdown("run 1", [INV], results, choices, cost())


def test_a_report_without_the_cost_total_stops():
    results, choices = study()
    figures = cost()
    del figures[sizing_report.TOTAL]
    with pytest.raises(sizing_report.ReportError, match="the cost of total"):
        sizing_report.markdown("run 1", [INV, CLKBUF], results, choices, figures)


# sizing file

def test_the_sizing_file_holds_the_choices_and_keeps_an_unsized_cell():
    results, choices = study()
    old = (CASES / "old_sizing.toml").read_text()
    text = sizing_report.sizing_toml("commit abc1234", choices, [INV, CLKBUF], old)
    assert text.splitlines()[0].startswith("# Written by benches/sizing/size.py report")
    assert "reports/sizing.md" in text.splitlines()[0] and "commit abc1234" in text.splitlines()[0]
    assert "hand calculations" not in text

    data = tomllib.loads(text)
    assert list(data) == [INV.cell, CLKBUF.cell, "widedrive__inv_4"]
    assert data[INV.cell] == dict(INV_ENTRY, gate_contacts="lower")
    assert data[CLKBUF.cell] == CLKBUF_ENTRY
    unsized = "# The study does not size this one yet.\n[widedrive__inv_4]\nfingers = 5\n"
    assert unsized in text and text.endswith("gate_contacts = \"lower\"\nstrap = \"met1\"\n")


def test_the_sizing_file_leaves_out_defaults():
    results, choices = study()
    text = sizing_report.sizing_toml("run 1", choices, [INV], (CASES / "old_sizing.toml").read_text())
    section = text.split(f"[{INV.cell}]")[1].split("\n\n")[0]
    assert "nfets" not in section and "source_tabs" not in section
    assert "wn = 0.465\n" in section


def test_a_garbled_old_sizing_file_stops():
    results, choices = study()
    with pytest.raises(sizing_report.ReportError, match="the old sizing file is unreadable"):
        sizing_report.sizing_toml("run 1", choices, [INV], (CASES / "garbled_sizing.toml").read_text())


def test_an_unknown_key_in_a_chosen_entry_stops():
    with pytest.raises(sizing_report.ReportError, match="widedrive__inv_8 entry: unknown key pitch"):
        sizing_report.entry_text(INV.cell, dict(INV_ENTRY, pitch=0.43))
    with pytest.raises(sizing_report.ReportError, match="first stage: missing key wp"):
        sizing_report.entry_text(INV.cell, dict(INV_ENTRY, first={"fingers": 4, "wn": 0.465}))


def test_a_width_off_the_grid_stops():
    with pytest.raises(sizing_report.ReportError, match="not on the 0.001 um grid"):
        sizing_report.entry_text(INV.cell, dict(INV_ENTRY, wp=0.8255))
