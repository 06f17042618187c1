"""Tests of the TSPC bench's rules (benches/tspc/rules.py)."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "tspc"))

import rules  # noqa: E402
from rules import RuleBroken  # noqa: E402

WHERE = "widedrive__clkbuf_16 at ss_100C_1v60"
RISES = [195.6, 337.7, 639.1]
GLITCHES = [80.5, 72.9, 61.5]


# trend of rise time and glitch

def test_trend_in_order_passes():
    assert rules.trend_ok(RISES, GLITCHES) == 1


def test_trend_with_rise_times_reversed_fails():
    assert rules.trend_ok(RISES[::-1], GLITCHES) == 0


def test_trend_with_glitches_rising_fails():
    assert rules.trend_ok(RISES, GLITCHES[::-1]) == 0


def test_trend_with_one_pair_swapped_fails():
    assert rules.trend_ok([195.6, 639.1, 337.7], GLITCHES) == 0
    assert rules.trend_ok(RISES, [80.5, 61.5, 72.9]) == 0


def test_trend_with_tied_rise_times_fails():
    assert rules.trend_ok([195.6, 337.7, 337.7], GLITCHES) == 0


def test_trend_with_tied_glitches_fails():
    assert rules.trend_ok(RISES, [80.5, 80.5, 61.5]) == 0


@pytest.mark.parametrize("rises, glitches", [
    (RISES[:2], GLITCHES),
    (RISES, GLITCHES + [50.0]),
    ([], []),
])
def test_trend_with_wrong_list_lengths_raises(rises, glitches):
    with pytest.raises(ValueError):
        rules.trend_ok(rises, glitches)


# Cs against its node estimate

@pytest.mark.parametrize("cs, estimate", [(149.9, 100.0), (100.0, 149.9), (150.0, 100.0), (100.0, 150.0)])
def test_cs_within_the_factor_passes(cs, estimate):
    rules.check_cs_estimate(WHERE, cs, estimate)


@pytest.mark.parametrize("cs, estimate", [(150.1, 100.0), (100.0, 150.1)])
def test_cs_past_the_factor_fails(cs, estimate):
    with pytest.raises(RuleBroken, match=rf"^{WHERE}: Cs .* factor of 1\.50, more than 1\.5"):
        rules.check_cs_estimate(WHERE, cs, estimate)


@pytest.mark.parametrize("cs, estimate", [(0.0, 100.0), (100.0, 0.0), (-100.0, 100.0), (100.0, -100.0),
                                          (-100.0, -100.0)])
def test_cs_or_estimate_not_positive_is_refused(cs, estimate):
    with pytest.raises(RuleBroken, match="must both be positive"):
        rules.check_cs_estimate(WHERE, cs, estimate)


# supply model

@pytest.mark.parametrize("f0", [699.9, 800.1])
def test_f0_outside_the_window_is_refused(f0):
    with pytest.raises(RuleBroken, match=rf"^{WHERE}: f0 {f0:.1f} MHz lies outside 700 to 800 MHz"):
        rules.check_supply(WHERE, 250.0, 2250.0, f0)


@pytest.mark.parametrize("f0", [700.1, 750.0, 799.9])
def test_f0_inside_the_window_passes(f0):
    rules.check_supply(WHERE, 250.0, 2250.0, f0)


def test_cd_just_under_four_cs_is_refused():
    with pytest.raises(RuleBroken, match=rf"^{WHERE}: Cd 999\.9 fF is under 4 Cs \(1000\.0 fF\)"):
        rules.check_supply(WHERE, 250.0, 999.9, 750.0)


def test_cd_of_exactly_four_cs_passes():
    rules.check_supply(WHERE, 250.0, 1000.0, 750.0)


# fmax search

def test_fmax_is_the_highest_pass_below_the_first_fail():
    results = {1000: True, 1534: True, 2354: True, 3611: True, 5539: False, 4575.0: True, 5057.0: False}
    assert rules.fmax_from(results, WHERE) == 4575.0


def test_fmax_search_whose_top_passes_is_refused():
    results = {mhz: True for mhz in rules.COARSE_MHZ}
    with pytest.raises(RuleBroken, match=rf"^{WHERE}: the top of the fmax search, 20000 MHz, passes"):
        rules.fmax_from(results, WHERE)


def test_fmax_search_passing_above_a_fail_is_refused():
    results = {1000: True, 1534: True, 2354: False, 1944.0: True, 2149.0: False, 2251.5: True}
    with pytest.raises(RuleBroken, match=r"passes at 2251\.5 MHz above a fail at 2149 MHz"):
        rules.fmax_from(results, WHERE)


def test_fmax_search_with_no_pass_is_refused():
    with pytest.raises(RuleBroken, match="no frequency of the fmax search passes, down to 1000 MHz"):
        rules.fmax_from({1000: False}, WHERE)


def test_fmax_search_with_no_fail_is_refused():
    with pytest.raises(RuleBroken, match="found no failing frequency up to 1534 MHz"):
        rules.fmax_from({1000: True, 1534: True}, WHERE)


def test_empty_fmax_search_is_refused():
    with pytest.raises(RuleBroken, match="ran no frequency"):
        rules.fmax_from({}, WHERE)


def test_coarse_list_runs_from_1_to_20_ghz():
    assert rules.COARSE_MHZ[0] == 1000 and rules.COARSE_MHZ[-1] == 20000
    assert len(rules.COARSE_MHZ) == 8
    assert all(later > earlier for earlier, later in zip(rules.COARSE_MHZ, rules.COARSE_MHZ[1:]))


# register bits

def test_expected_outputs_of_three_bits():
    # data 1, 1, 0, 1, 0 (the start of PATTERN); each flip-flop takes the inverse of the one before
    table = [
        [0, 0, 0],
        [0, 1, 1],
        [0, 1, 0],
        [1, 1, 0],
        [0, 0, 0],
        [1, 1, 1],
    ]
    assert rules.PATTERN.startswith("11010")
    assert rules.expected_outputs([0, 0, 0], 5) == table


def test_expected_outputs_start_from_the_initial_state():
    assert rules.expected_outputs([1, 0, 1], 2) == [[1, 0, 1], [0, 0, 1], [0, 1, 1]]


def test_expected_outputs_repeat_the_pattern():
    states = rules.expected_outputs([0], 2 * len(rules.PATTERN))
    firsts = [state[0] for state in states[1:]]
    assert firsts == [1 - int(bit) for bit in rules.PATTERN * 2]


def test_wrong_bits_name_cycle_and_flip_flop():
    expected = rules.expected_outputs([0, 0, 0], 5)
    samples = [list(state) for state in expected]
    samples[2][0] = 1
    samples[4][2] = 1
    samples[5][1] = 0
    assert rules.wrong_bits(samples, expected) == [(2, 1), (4, 3), (5, 2)]


def test_wrong_bits_of_a_clean_run_is_empty():
    expected = rules.expected_outputs([0, 0, 0], 5)
    assert rules.wrong_bits([list(state) for state in expected], expected) == []


def test_wrong_bits_skip_cycles_before_the_first_checked():
    expected = rules.expected_outputs([0, 0, 0], 5)
    samples = [[0, 0, 0] for _ in expected]
    assert rules.wrong_bits(samples, expected, checked_from=4) == [(5, 1), (5, 2), (5, 3)]


@pytest.mark.parametrize("first", [6, -1])
def test_wrong_bits_with_no_cycle_to_check_raises(first):
    expected = rules.expected_outputs([0, 0, 0], 5)
    with pytest.raises(ValueError, match="no cycle to check"):
        rules.wrong_bits([list(state) for state in expected], expected, checked_from=first)


def test_wrong_bits_with_more_samples_than_expected_raises():
    expected = rules.expected_outputs([0, 0, 0], 3)
    with pytest.raises(ValueError):
        rules.wrong_bits(expected + [[0, 0, 0]], expected)


def test_wrong_bits_with_fewer_samples_than_expected_raises():
    expected = rules.expected_outputs([0, 0, 0], 3)
    with pytest.raises(ValueError):
        rules.wrong_bits(expected[:-1], expected)


def test_wrong_bits_with_a_short_sample_row_raises():
    expected = rules.expected_outputs([0, 0, 0], 3)
    samples = [list(state) for state in expected]
    samples[2] = samples[2][:2]
    with pytest.raises(ValueError, match="cycle 2"):
        rules.wrong_bits(samples, expected)


# figures

def test_bound_follows_eq_8():
    # 1.8 V, Cs 250 fF, Cd 2250 fF: 1800 mV * 250 / (2 * 2500)
    assert rules.bound_mv(1.8, 250.0, 2250.0) == pytest.approx(90.0)
    assert rules.bound_mv(1.6, 300.0, 1200.0) == pytest.approx(1600 * 300 / 3000)


def test_ring_of_2_25_pf_is_750_mhz():
    assert rules.ring_mhz(2.25e-12) == pytest.approx(750.26, abs=0.01)
    assert rules.ring_mhz(2.25e-12) == pytest.approx(1e-6 / (2 * math.pi * math.sqrt(20e-9 * 2.25e-12)))


def test_slope_ratio_is_rise_over_two_periods():
    # two periods at 5 GHz are 400 ps
    assert rules.slope_ratio(200.0, 5000.0) == pytest.approx(0.5)
