"""Tests of tools/tap_distance.py and the shared dump parser, on dumps and on ODBs made from placement cases."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "tap_distance.py"
CASES = ROOT / "tests" / "cases" / "tap_distance"

sys.path.insert(0, str(ROOT / "tools"))

import placement  # noqa: E402
import placement_cases  # noqa: E402
import tap_distance  # noqa: E402

KIT_WORST = ("worst of the kit's cells: _1_ (sky130_fd_sc_hd__inv_1) is 6.540 um from tap TAP_0 "
             "for the n-well of row ROW_0")
PASS = "within 14 um of a tap for both wells of every unithd row they cover"
FAIL = "beyond 14 um of a tap for a well of a unithd row they cover"
PASS_TWO = f"taps: PASS (2 instances {PASS}, 1 of them ours, 2 taps in 2 unithd rows)"
FAIL_ONE = f"taps: FAIL (1 of 2 instances {FAIL}, 1 of 1 of ours, 2 taps in 2 unithd rows)"
NO_OURS = "worst of our cells: no placed instance"


def report(case, **options):
    path = CASES / case
    return tap_distance.report(path.read_text(), source=str(path), **options)


def run(odb, *options, **keywords):
    return subprocess.run([sys.executable, str(TOOL), str(odb), *options],
                          capture_output=True, text=True, timeout=400, cwd=ROOT, **keywords)


def fake_openroad(folder, body):
    script = folder / "openroad"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}


# double-height cell
def test_double_height_cell_with_a_tap_in_each_row_passes():
    code, lines = report("pass.tsv")
    assert code == 0
    assert lines == [
        "worst of our cells: u_inv (widedrive__inv_8) is 5.150 um from tap TAP_0 for the p-well of row ROW_0",
        KIT_WORST,
        PASS_TWO,
    ]


@pytest.mark.parametrize("case, distance", [("upper_inside.tsv", "13.999"), ("upper_limit.tsv", "14.000")])
def test_upper_tap_within_the_distance_passes(case, distance):
    # the p-well of the upper row lies at the core's edge, so only that row's taps reach it
    code, lines = report(case)
    assert code == 0
    assert lines == [
        f"worst of our cells: u_inv (widedrive__inv_8) is {distance} um from tap TAP_1 for the p-well of row ROW_1",
        KIT_WORST,
        PASS_TWO,
    ]


def test_upper_tap_just_past_the_distance_fails():
    code, lines = report("upper_past.tsv")
    assert code == 1
    beyond = "u_inv (widedrive__inv_8) is 14.001 um from tap TAP_1 for the p-well of row ROW_1"
    assert lines == [f"worst of our cells: {beyond}", KIT_WORST, f"beyond: {beyond}", FAIL_ONE]


def test_upper_row_without_a_tap_fails():
    # the lower row holds two taps, one of them under the cell, and they reach the n-well of the upper row only
    code, lines = report("upper_none.tsv")
    assert code == 1
    beyond = "u_inv (widedrive__inv_8) has no tap for the p-well of row ROW_1"
    assert lines == [f"worst of our cells: {beyond}", KIT_WORST, f"beyond: {beyond}", FAIL_ONE]


def test_checkerboard_takes_the_nearer_tap_on_either_side():
    code, lines = report("checkerboard.tsv")
    assert code == 0
    assert lines == [
        "worst of our cells: u_a (widedrive__inv_8) is 5.050 um from tap TAP_1_16100 for the n-well of row ROW_1",
        "worst of the kit's cells: _c_ (sky130_fd_sc_hd__inv_1) is 10.560 um from tap TAP_0_29900 "
        "for the p-well of row ROW_0",
        f"taps: PASS (3 instances {PASS}, 1 of them ours, 8 taps in 4 unithd rows)",
    ]

    # u_a and _c_ take the tap on their left, _b_ the one on its right
    code, lines = report("checkerboard.tsv", distance_um=5)
    assert code == 1
    assert lines[2:] == [
        "beyond: _c_ (sky130_fd_sc_hd__inv_1) is 10.560 um from tap TAP_0_29900 for the p-well of row ROW_0",
        "beyond: _b_ (sky130_fd_sc_hd__inv_1) is 7.240 um from tap TAP_3_43700 for the p-well of row ROW_3",
        "beyond: u_a (widedrive__inv_8) is 5.050 um from tap TAP_1_16100 for the n-well of row ROW_1",
        "taps: FAIL (3 of 3 instances beyond 5 um of a tap for a well of a unithd row they cover, 1 of 1 of ours, "
        "8 taps in 4 unithd rows)",
    ]


# wells shared with the neighbouring rows
@pytest.mark.parametrize("case, well", [
    ("mx_nwell_below.tsv", "the p-well of row ROW_1"),
    ("r0_nwell_above.tsv", "the p-well of row ROW_2"),
])
def test_tap_only_in_the_row_sharing_the_n_well_leaves_the_p_well_untapped(case, well):
    # the tap two rows away, beside the cell, shares neither well of the cell's row
    code, lines = report(case)
    assert code == 1
    beyond = f"_1_ (sky130_fd_sc_hd__inv_1) has no tap for {well}"
    assert lines == [NO_OURS, f"worst of the kit's cells: {beyond}", f"beyond: {beyond}",
                     f"taps: FAIL (1 of 1 instances {FAIL}, 0 of 0 of ours, 2 taps in 4 unithd rows)"]


@pytest.mark.parametrize("case, through", [
    ("mx_nwell_below_pwell_above.tsv", "TAP_0 in row ROW_0 for the n-well of row ROW_1"),
    ("r0_nwell_above_pwell_below.tsv", "TAP_3 in row ROW_3 for the n-well of row ROW_2"),
])
def test_tap_in_the_row_sharing_the_p_well_taps_it(case, through):
    # the p-well's tap is 1 um away, so the n-well's tap through the other neighbouring row is the worst
    code, lines = report(case)
    assert code == 0
    assert lines == [NO_OURS, f"worst of the kit's cells: _1_ (sky130_fd_sc_hd__inv_1) is 10.000 um from tap {through}",
                     f"taps: PASS (1 instance {PASS}, 0 of them ours, 3 taps in 4 unithd rows)"]


@pytest.mark.parametrize("case, worst", [
    ("mx_nwell_below_own_tap.tsv", "TAP_1 for the p-well of row ROW_1"),
    ("r0_nwell_above_own_tap.tsv", "TAP_2 for the p-well of row ROW_2"),
])
def test_tap_in_the_own_row_taps_the_p_well(case, worst):
    # the n-well keeps the nearer tap through the neighbouring row, 10 um away
    code, lines = report(case)
    assert code == 0
    assert lines == [NO_OURS, f"worst of the kit's cells: _1_ (sky130_fd_sc_hd__inv_1) is 12.000 um from tap {worst}",
                     f"taps: PASS (1 instance {PASS}, 0 of them ours, 3 taps in 4 unithd rows)"]


def test_tap_through_the_neighbouring_row_just_inside_the_distance_passes():
    code, lines = report("neighbour_inside.tsv")
    assert code == 0
    assert lines == [
        NO_OURS,
        "worst of the kit's cells: _1_ (sky130_fd_sc_hd__inv_1) is 13.999 um from tap TAP_0 in row ROW_0 "
        "for the n-well of row ROW_1",
        f"taps: PASS (1 instance {PASS}, 0 of them ours, 3 taps in 4 unithd rows)",
    ]


def test_tap_through_the_neighbouring_row_just_past_the_distance_fails():
    code, lines = report("neighbour_past.tsv")
    assert code == 1
    beyond = "_1_ (sky130_fd_sc_hd__inv_1) is 14.001 um from tap TAP_0 in row ROW_0 for the n-well of row ROW_1"
    assert lines == [NO_OURS, f"worst of the kit's cells: {beyond}", f"beyond: {beyond}",
                     f"taps: FAIL (1 of 1 instances {FAIL}, 0 of 0 of ours, 3 taps in 4 unithd rows)"]


@pytest.mark.parametrize("case, well", [
    ("same_orientation_above.tsv", "p-well"),
    ("same_orientation_below.tsv", "n-well"),
])
def test_touching_row_of_the_same_orientation_shares_no_well(case, well):
    code, lines = report(case)
    assert code == 1
    beyond = f"_1_ (sky130_fd_sc_hd__inv_1) is 20.000 um from tap TAP_1 for the {well} of row ROW_1"
    assert lines == [NO_OURS, f"worst of the kit's cells: {beyond}", f"beyond: {beyond}",
                     f"taps: FAIL (1 of 1 instances {FAIL}, 0 of 0 of ours, 3 taps in 3 unithd rows)"]


# worst of each group
@pytest.mark.parametrize("case", ["unequal.tsv", "unequal_reversed.tsv"])
def test_worst_is_the_greater_distance_in_either_order(case):
    code, lines = report(case)
    assert code == 0
    assert lines == [
        "worst of our cells: u_far (widedrive__inv_8) is 11.770 um from tap TAP_0 for the p-well of row ROW_0",
        "worst of the kit's cells: _far_ (sky130_fd_sc_hd__nand2_1) is 8.770 um from tap TAP_0 "
        "for the n-well of row ROW_0",
        f"taps: PASS (4 instances {PASS}, 2 of them ours, 2 taps in 2 unithd rows)",
    ]


@pytest.mark.parametrize("case", ["unequal.tsv", "unequal_reversed.tsv"])
def test_instances_beyond_are_listed_greatest_first_in_either_order(case):
    code, lines = report(case, distance_um=5)
    assert code == 1
    assert lines[2:] == [
        "beyond: u_far (widedrive__inv_8) is 11.770 um from tap TAP_0 for the p-well of row ROW_0",
        "beyond: _far_ (sky130_fd_sc_hd__nand2_1) is 8.770 um from tap TAP_0 for the n-well of row ROW_0",
        "beyond: u_near (widedrive__buf_8) is 7.380 um from tap TAP_1 for the p-well of row ROW_1",
        "taps: FAIL (3 of 4 instances beyond 5 um of a tap for a well of a unithd row they cover, 2 of 2 of ours, "
        "2 taps in 2 unithd rows)",
    ]


def test_at_most_twenty_instances_are_listed_with_the_count():
    code, lines = report("many_beyond.tsv")
    assert code == 1
    listed = [line for line in lines if line.startswith("beyond: ")]
    assert listed == [f"beyond: _far_{k}_ (sky130_fd_sc_hd__inv_1) is {20.46 + k:.3f} um from tap TAP_0 "
                      "for the p-well of row ROW_0" for k in range(24, 4, -1)]
    assert lines[-1] == f"taps: FAIL (25 of 27 instances {FAIL}, 0 of 1 of ours, 20 listed, 2 taps in 2 unithd rows)"


# what is judged
def test_fill_and_decap_are_skipped():
    code, lines = report("fill_and_decap.tsv")
    assert code == 0
    assert lines[-1] == PASS_TWO


def test_decap_is_judged_when_only_fill_is_skipped():
    code, lines = report("fill_and_decap.tsv", skip_prefixes=["sky130_fd_sc_hd__fill_"])
    assert code == 1
    assert lines[2:] == [
        "beyond: FILLER_1 (sky130_fd_sc_hd__decap_4) is 25.690 um from tap TAP_1 for the n-well of row ROW_1",
        f"taps: FAIL (1 of 3 instances {FAIL}, 0 of 1 of ours, 2 taps in 2 unithd rows)",
    ]


def test_unplaced_instances_are_counted_and_not_judged():
    code, lines = report("unplaced.tsv")
    assert code == 0
    assert lines[-1] == (f"taps: PASS (2 instances {PASS}, 1 of them ours, 2 more not placed and not judged, "
                         "2 taps in 2 unithd rows)")


def test_instance_on_no_row_fails():
    code, lines = report("off_rows.tsv")
    assert code == 1
    assert lines[1:] == [
        "worst of the kit's cells: _2_ (sky130_fd_sc_hd__inv_1) covers no unithd row",
        "beyond: _2_ (sky130_fd_sc_hd__inv_1) covers no unithd row",
        f"taps: FAIL (1 of 3 instances {FAIL}, 0 of 1 of ours, 2 taps in 2 unithd rows)",
    ]


def test_other_tap_master_leaves_no_tap():
    with pytest.raises(tap_distance.InputError, match="no placed sky130_fd_sc_hd__tap_1"):
        report("pass.tsv", tap="sky130_fd_sc_hd__tap_1")


@pytest.mark.parametrize("options, message", [
    ({"distance_um": 0}, "the distance 0 um is not a positive number"),
    ({"distance_um": float("nan")}, "the distance nan um is not a positive number"),
    ({"skip_prefixes": [""]}, "an empty skip prefix would leave out every master"),
    ({"skip_prefixes": ["sky130_fd_sc_hd__", "widedrive__"]}, "no placed instance besides"),
])
def test_options_that_leave_nothing_to_judge_cannot_be_judged(options, message):
    with pytest.raises(tap_distance.InputError, match=message):
        report("pass.tsv", **options)


# unreadable dumps, through the shared parser
@pytest.mark.parametrize("case, message", [
    ("garbled_coordinate.tsv", "line 8: '14000.5' is not an integer"),
    ("garbled_fields.tsv", "line 8: expected name, master, four coordinates, orientation and status"),
    ("garbled_row.tsv", "line 4: expected name, site, orientation, y, height and the x range"),
    ("garbled_orientation.tsv", "line 4: row ROW_1 has orientation 'FS', which OpenDB does not write"),
    ("garbled_instance_orientation.tsv", "line 8: u_inv has orientation R90, not one of R0, MX, MY, R180"),
    ("garbled_status.tsv", "line 8: u_inv has placement status FIXED"),
    ("units_zero.tsv", "line 2: units must be positive"),
    ("units_twice.tsv", "line 6: expected one units line with one number"),
    ("row_twice.tsv", "line 4: row ROW_0 is listed twice"),
    ("instance_twice.tsv", "line 9: u_inv is listed twice"),
    ("empty_row.tsv", "line 4: row ROW_1 is empty"),
    ("empty_box.tsv", "line 8: u_inv has an empty box"),
    ("die_area.tsv", "line 3: cannot parse 'die\\t0\\t0\\t60000\\t5440'"),
    ("text_after_end.tsv", "line 11: text after the end line"),
    ("cut_short.tsv", "no end line; the dump is cut short"),
    ("cut_mid_line.tsv", "line 9: expected name, master, four coordinates, orientation and status"),
    ("end_miscount.tsv", "line 10: the end line counts 3 rows and 5 instances and the dump holds 3 and 4"),
    ("empty.tsv", "no units line"),
])
def test_garbled_dump_cannot_be_read(case, message):
    path = CASES / case
    with pytest.raises(placement.InputError) as error:
        placement.parse_dump(path.read_text(), str(path))
    assert str(error.value).startswith(str(path))
    assert message in str(error.value)


@pytest.mark.parametrize("case, message", [
    ("row_orientation.tsv", "unithd row ROW_1 has orientation MY, not R0 or MX"),
    ("nothing.tsv", "no unithd row"),
    ("no_unithd_row.tsv", "no unithd row"),
    ("no_tap.tsv", "no placed sky130_fd_sc_hd__tapvpwrvgnd_1"),
    ("unplaced_taps.tsv", "no placed sky130_fd_sc_hd__tapvpwrvgnd_1"),
])
def test_dump_without_rows_or_taps_to_judge_cannot_be_judged(case, message):
    with pytest.raises(tap_distance.InputError) as error:
        report(case)
    assert message in str(error.value)


# command line
@pytest.mark.parametrize("case, code, message", [
    ("pass.tsv", 0, None),
    ("upper_past.tsv", 1, None),
    ("cut_short.tsv", 2, "no end line; the dump is cut short"),
    ("garbled_fields.tsv", 2, "line 8: expected name, master, four coordinates, orientation and status"),
    ("empty.tsv", 2, "no units line"),
    ("no_tap.tsv", 2, "no placed sky130_fd_sc_hd__tapvpwrvgnd_1"),
    ("no_unithd_row.tsv", 2, "no unithd row"),
    ("row_orientation.tsv", 2, "unithd row ROW_1 has orientation MY, not R0 or MX"),
    ("neighbour_inside.tsv", 0, None),
    ("neighbour_past.tsv", 1, None),
])
def test_exit_code_follows_the_dump(tmp_path, case, code, message):
    # the dump's path is the sixth argument of openroad -python -no_init -exit DUMP ODB OUT
    odb = tmp_path / "block.odb"
    odb.write_text("")
    completed = run(odb, env=fake_openroad(tmp_path, f'cp "{CASES / case}" "$6"'))
    assert completed.returncode == code, completed.stderr
    if message:
        assert completed.stdout == ""
        assert completed.stderr.startswith(f"tap_distance: dump of {odb}")
        assert message in completed.stderr
    else:
        assert completed.stderr == ""
        assert completed.stdout.splitlines() == report(case)[1]


def test_options_reach_the_judging(tmp_path):
    odb = tmp_path / "block.odb"
    odb.write_text("")
    environment = fake_openroad(tmp_path, f'cp "{CASES / "fill_and_decap.tsv"}" "$6"')
    completed = run(odb, "--distance-um", "5.2", "--skip-prefix", "sky130_fd_sc_hd__fill_", env=environment)
    assert completed.returncode == 1, completed.stderr
    assert completed.stdout.splitlines()[-1] == (
        "taps: FAIL (2 of 3 instances beyond 5.2 um of a tap for a well of a unithd row they cover, 0 of 1 of ours, "
        "2 taps in 2 unithd rows)")
    completed = run(odb, "--tap", "sky130_fd_sc_hd__tap_1", env=environment)
    assert completed.returncode == 2
    assert completed.stderr == f"tap_distance: dump of {odb}: no placed sky130_fd_sc_hd__tap_1\n"


@pytest.mark.parametrize("options, message", [
    (["--distance-um", "-14"], "the distance -14 um is not a positive number"),
    (["--skip-prefix", ""], "an empty skip prefix would leave out every master"),
])
def test_bad_options_exit_2_before_the_dump(tmp_path, options, message):
    odb = tmp_path / "block.odb"
    odb.write_text("")
    completed = run(odb, *options, env=fake_openroad(tmp_path, "exit 1"))
    assert completed.returncode == 2
    assert completed.stderr == f"tap_distance: {message}\n"


# ODBs from placement cases
def make_odb(tmp_path, case):
    lefs = [placement_cases.kit_lef("sky130_fd_sc_hd.tlef"), placement_cases.kit_lef("sky130_fd_sc_hd_merged.lef"),
            placement_cases.our_lef("widedrive_site.lef"), placement_cases.our_lef("widedrive__inv_8.lef")]
    odb = placement_cases.make_odb(tmp_path, CASES / case, lefs)
    assert placement_cases.dump_contents(odb) == placement_cases.case_contents(CASES / case)
    return odb


def test_odb_with_a_tap_in_each_row_passes(tmp_path):
    completed = run(make_odb(tmp_path, "taps_pass.tsv"))
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == [
        "worst of our cells: u_inv (widedrive__inv_8) is 8.050 um from tap TAP_1 for the p-well of row ROW_1",
        "worst of the kit's cells: _1_ (sky130_fd_sc_hd__inv_1) is 5.980 um from tap TAP_0 "
        "for the n-well of row ROW_0",
        PASS_TWO,
    ]


def test_odb_with_the_upper_tap_too_far_fails(tmp_path):
    completed = run(make_odb(tmp_path, "taps_fail.tsv"))
    assert completed.returncode == 1, completed.stderr
    beyond = "u_inv (widedrive__inv_8) is 14.490 um from tap TAP_1 for the p-well of row ROW_1"
    assert completed.stdout.splitlines() == [
        f"worst of our cells: {beyond}",
        "worst of the kit's cells: _1_ (sky130_fd_sc_hd__inv_1) is 5.980 um from tap TAP_0 "
        "for the n-well of row ROW_0",
        f"beyond: {beyond}",
        FAIL_ONE,
    ]
