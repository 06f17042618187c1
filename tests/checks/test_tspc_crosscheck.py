"""Tests of benches/tspc/crosscheck.py on small wave files and figures; no ngspice runs."""

import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "tspc_crosscheck"

# The drive bench has a crosscheck module too, so this one is loaded under a name of its own.
SPEC = importlib.util.spec_from_file_location("tspc_crosscheck", ROOT / "benches" / "tspc" / "crosscheck.py")
crosscheck = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crosscheck)
BenchError = crosscheck.BenchError

FAR = "v(xreg.clk4)"
VDD = 1.8
START, STOP = 0.5e-9, 2e-9


def edge(case, start=START, stop=STOP):
    columns = crosscheck.bench.read_waves(CASES / case, case)
    return crosscheck.edge_from_waves(columns, FAR, VDD, start, stop, case)


# waves

def test_ramp_gives_its_rise_time_and_peak():
    # 0 to 1.8 V from 0.605 to 0.705 ns: 20% at 0.625 ns and 80% at 0.685 ns, both between samples
    measured = edge("ramp.txt")
    assert measured.rise_ps == pytest.approx(60.0 / 0.6, abs=1e-6)
    assert measured.glitch_mv == pytest.approx(80.5, abs=1e-9)
    assert measured.clock_before_v == pytest.approx(0.0)
    assert measured.clock_after_v == pytest.approx(1.8)


def test_peak_before_the_window_is_left_out():
    assert edge("ramp.txt", start=0.2e-9).glitch_mv == pytest.approx(150.0)
    assert edge("ramp.txt").glitch_mv == pytest.approx(80.5)


def test_crossing_is_interpolated_on_either_side_of_a_level():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0]
    assert crosscheck.first_crossing(times, values, 1.0, 0.0, "w") == (pytest.approx(0.5), True)
    assert crosscheck.first_crossing(times, values, 1.0, 1.0, "w") == (pytest.approx(2.5), False)
    with pytest.raises(BenchError, match="never crosses"):
        crosscheck.first_crossing(times, values, 3.0, 0.0, "w")


def test_falling_clock_is_refused_as_a_swapped_sense():
    with pytest.raises(BenchError, match="swapped sense"):
        edge("falling.txt")


def test_missing_column_is_refused():
    with pytest.raises(BenchError, match=re.escape("no v(vgnd)")):
        edge("no_vgnd.txt")
    columns = crosscheck.bench.read_waves(CASES / "ramp.txt", "ramp.txt")
    with pytest.raises(BenchError, match=re.escape("no v(xreg.clk32)")):
        crosscheck.edge_from_waves(columns, "v(xreg.clk32)", VDD, START, STOP, "ramp.txt")


def test_garbled_line_is_refused():
    with pytest.raises(BenchError, match="line 7 is not numbers"):
        edge("garbled.txt")


def test_value_that_is_not_finite_is_refused():
    with pytest.raises(BenchError, match="not finite"):
        edge("not_finite.txt")


def test_window_past_the_waves_is_refused():
    with pytest.raises(BenchError, match="no wave at"):
        edge("ramp.txt", stop=STOP + 2e-15)


def test_window_end_a_rounding_past_the_last_point_is_taken_as_it():
    assert edge("ramp.txt", stop=STOP + 0.5e-15).clock_after_v == pytest.approx(1.8)


# hand figures

def test_hand_f0_and_bound():
    assert crosscheck.f0_hand_mhz(2250.0) == pytest.approx(750.26, abs=0.01)
    assert crosscheck.bound_hand_mv(1.8, 250.0, 2250.0) == pytest.approx(90.0)


# tolerances, each just inside and just past on both sides

F0_HAND = crosscheck.f0_hand_mhz(2250.0)


@pytest.mark.parametrize("make, ok", [
    (lambda: crosscheck.rise_comparison(100 * 1.0099, 100), True),
    (lambda: crosscheck.rise_comparison(100 * 1.0101, 100), False),
    (lambda: crosscheck.rise_comparison(100 * 0.9901, 100), True),
    (lambda: crosscheck.rise_comparison(100 * 0.9899, 100), False),
    (lambda: crosscheck.glitch_comparison(80 * 1.0099, 80), True),
    (lambda: crosscheck.glitch_comparison(80 * 1.0101, 80), False),
    (lambda: crosscheck.glitch_comparison(80 * 0.9901, 80), True),
    (lambda: crosscheck.glitch_comparison(80 * 0.9899, 80), False),
    (lambda: crosscheck.f0_comparison(F0_HAND * 1.0999, 2250.0), True),
    (lambda: crosscheck.f0_comparison(F0_HAND * 1.1001, 2250.0), False),
    (lambda: crosscheck.f0_comparison(F0_HAND * 0.9001, 2250.0), True),
    (lambda: crosscheck.f0_comparison(F0_HAND * 0.8999, 2250.0), False),
    (lambda: crosscheck.f0_comparison(F0_HAND * math.sqrt(2), 2250.0), False),
    (lambda: crosscheck.bound_comparison(90 * 1.00099, 1.8, 250.0, 2250.0), True),
    (lambda: crosscheck.bound_comparison(90 * 1.00101, 1.8, 250.0, 2250.0), False),
    (lambda: crosscheck.bound_comparison(90 * 0.99901, 1.8, 250.0, 2250.0), True),
    (lambda: crosscheck.bound_comparison(90 * 0.99899, 1.8, 250.0, 2250.0), False),
    (lambda: crosscheck.cs_comparison(1.4999 * 200, 200.0, 100.0), True),
    (lambda: crosscheck.cs_comparison(1.5001 * 200, 200.0, 100.0), False),
    (lambda: crosscheck.cs_comparison(200 / 1.4999, 200.0, 100.0), True),
    (lambda: crosscheck.cs_comparison(200 / 1.5001, 200.0, 100.0), False),
    (lambda: crosscheck.run_peak_comparison(99 * 1.0099, 99), True),
    (lambda: crosscheck.run_peak_comparison(99 * 1.0101, 99), False),
    (lambda: crosscheck.run_peak_comparison(99 * 0.9901, 99), True),
    (lambda: crosscheck.run_peak_comparison(99 * 0.9899, 99), False),
    (lambda: crosscheck.wrong_bits_comparison(0, 0), True),
    (lambda: crosscheck.wrong_bits_comparison(3, 3), True),
    (lambda: crosscheck.wrong_bits_comparison(0, 1), False),
    (lambda: crosscheck.wrong_bits_comparison(1, 0), False),
])
def test_tolerance(make, ok):
    comparison = make()
    assert comparison.ok is ok
    assert dict(comparison.printed)[f"{comparison.key}_ok"] == int(ok)


def test_cs_reports_ratio_and_clock_share():
    comparison = crosscheck.cs_comparison(247.9, 286.0, 143.0)
    printed = dict(comparison.printed)
    assert printed["cs_ratio"] == pytest.approx(247.9 / 286.0)
    assert printed["cs_clock_share"] == pytest.approx(0.5)
    assert "50.0% of the estimate" in comparison.difference


@pytest.mark.parametrize("make", [
    lambda: crosscheck.rise_comparison(float("nan"), 100),
    lambda: crosscheck.rise_comparison(100, 0.0),
    lambda: crosscheck.f0_comparison(725.0, 0.0),
    lambda: crosscheck.bound_comparison(90.0, 1.8, -250.0, 2250.0),
    lambda: crosscheck.cs_comparison(250.0, 200.0, 300.0),
    lambda: crosscheck.wrong_bits_comparison(0.5, 0),
])
def test_figures_that_cannot_be_compared_are_refused(make):
    with pytest.raises(BenchError):
        make()


def test_f0_names_the_capacitance_it_implies():
    printed = dict(crosscheck.f0_comparison(F0_HAND * math.sqrt(2250.0 / 2411.0), 2250.0).printed)
    assert printed["f0_more_cd_ff"] == pytest.approx(161.0)


def test_comparison_prints_name_value_lines(capsys):
    crosscheck.print_comparison(crosscheck.f0_comparison(724.8, 2250.0))
    lines = capsys.readouterr().out.splitlines()
    values = dict(re.fullmatch(r"([a-z0-9_]+) = (\S+)", line).groups() for line in lines)
    assert float(values["f0_bench_mhz"]) == pytest.approx(724.8)
    assert float(values["f0_hand_mhz"]) == pytest.approx(750.26, abs=0.01)
    assert float(values["f0_ratio"]) == pytest.approx(724.8 / 750.26, abs=1e-4)
    assert values["f0_ok"] == "1"


# the bench's figures

def test_missing_or_not_finite_figure_is_refused():
    figures = {name: 1.0 for name in crosscheck.NEEDED}
    assert crosscheck.needed(figures, crosscheck.NEEDED, "w") == figures
    for broken in ({k: v for k, v in figures.items() if k != "f0_mhz"}, dict(figures, bound_mv=float("inf"))):
        with pytest.raises(BenchError, match="f0_mhz|bound_mv"):
            crosscheck.needed(broken, crosscheck.NEEDED, "w")


def test_figures_are_kept_when_a_rule_of_the_bench_breaks(monkeypatch):
    def failing_bench(args, environment):
        raise crosscheck.bench.Failed("f0 out of its window", {"cs_ff": 247.9})

    monkeypatch.setattr(crosscheck.bench, "bench", failing_bench)
    recorded, failure = crosscheck.bench_figures(["--cell", "c", "--output", "X"], {})
    assert recorded == {"cs_ff": 247.9}
    assert failure == "f0 out of its window"


def test_decks_must_match_but_for_the_ignored_lines(tmp_path):
    theirs = tmp_path / "deck.sp"
    theirs.write_text("* title\n.tran 1p 1n 0 20p\n.end\n")
    crosscheck.same_deck(theirs, "* title\n.tran 1p 1n 0 2p\n.end\n", (".tran ",), "w")
    with pytest.raises(BenchError, match="not the bench's"):
        crosscheck.same_deck(theirs, "* other\n.tran 1p 1n 0 2p\n.end\n", (".tran ",), "w")
    with pytest.raises(BenchError, match="cannot read"):
        crosscheck.same_deck(tmp_path / "none.sp", "", (".tran ",), "w")


# report

def results(folder, comparisons, failure=None):
    folder.mkdir()
    crosscheck.write_results(folder, "widedrive__clkbuf_16", comparisons, {"the bench": 100.0, "the edge": 23.4},
                             "abc1234, 2026-12-21 10:00 UTC", failure)
    return folder / crosscheck.RESULTS


def first_results(tmp_path):
    return results(tmp_path / "first", [crosscheck.run_peak_comparison(99.0, 99.0)])


def test_report_has_a_row_per_comparison(tmp_path):
    first = results(tmp_path / "run", [crosscheck.f0_comparison(724.8, 2250.0),
                                       crosscheck.bound_comparison(89.3, 1.8, 247.9, 2250.0)])
    second = results(tmp_path / "sense", [crosscheck.rise_comparison(100.0, 100.0, "widedrive__clkinv_16")])
    report = tmp_path / "report.md"
    assert crosscheck.write_report({"a": first, "b": second}, report)
    text = report.read_text()
    assert text.splitlines()[0].startswith(f"<!-- Written by {crosscheck.PROGRAM} report")
    rows = [line for line in text.splitlines() if line.startswith("| ") and "pass" in line]
    assert len(rows) == 3
    assert all(row.endswith("| abc1234, 2026-12-21 10:00 UTC |") for row in rows)
    assert "247 CPU seconds" in text


def test_report_marks_a_failed_comparison_and_fails(tmp_path):
    first = results(tmp_path / "run", [crosscheck.run_peak_comparison(98.9, 99.99)])
    report = tmp_path / "report.md"
    assert not crosscheck.write_report({"a": first}, report)
    assert "| FAIL |" in report.read_text()


def test_report_names_a_comparison_close_to_its_tolerance(tmp_path):
    first = results(tmp_path / "run", [crosscheck.run_peak_comparison(98.8628, 99.8611),
                                       crosscheck.rise_comparison(100.0 * 1.0089, 100.0)])
    report = tmp_path / "report.md"
    assert crosscheck.write_report({"a": first}, report)
    text = report.read_text()
    assert "glitch_run_mv at 20 ps against 2 ps uses 99.97% of its tolerance." in text
    assert "rise_ps at 0 ohm, widedrive__clkbuf_16 uses" not in text


def test_report_fails_on_a_rule_of_the_bench(tmp_path):
    first = results(tmp_path / "run", [crosscheck.run_peak_comparison(99.0, 99.0)], failure="f0 too low")
    report = tmp_path / "report.md"
    assert not crosscheck.write_report({"a": first}, report)
    assert "f0 too low" in report.read_text()


def test_report_refuses_missing_or_garbled_results(tmp_path):
    with pytest.raises(BenchError, match="no results"):
        crosscheck.write_report({"a": tmp_path / "none.json"}, tmp_path / "report.md")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"cell": "c", "run": "r", "cpu_s": 1.0}))
    with pytest.raises(BenchError, match="no results"):
        crosscheck.write_report({"a": garbled}, tmp_path / "report.md")
    cpu = json.loads(first_results(tmp_path).read_text())
    cpu["cpu_s"] = {"the bench": "lots"}
    garbled.write_text(json.dumps(cpu))
    with pytest.raises(BenchError, match="garbled"):
        crosscheck.write_report({"a": garbled}, tmp_path / "report.md")
    empty = results(tmp_path / "empty", [])
    with pytest.raises(BenchError, match="no comparisons"):
        crosscheck.write_report({"a": empty}, tmp_path / "report.md")
    assert not (tmp_path / "report.md").exists()
