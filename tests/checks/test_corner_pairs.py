"""Tests of tools/corner_pairs.py and the shared dump runner, on dumps and on ODBs made from placement cases."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "corner_pairs.py"
CASES = ROOT / "tests" / "cases" / "corner_pairs"

sys.path.insert(0, str(ROOT / "tools"))

import corner_pairs  # noqa: E402
import placement_cases  # noqa: E402

CELLS = ["widedrive__inv_8", "widedrive__buf_8", "widedrive__clkbuf_16", "widedrive__clkinv_16"]

PASS_PAIRS = [
    "pair rise N: rise_n_left (widedrive__clkbuf_16 R0) and rise_n_right (widedrive__clkinv_16 MX) "
    "meet at (10.120, 5.440) um",
    "pair fall N: fall_n_left (widedrive__clkinv_16 MX) and fall_n_right (widedrive__buf_8 R0) "
    "meet at (35.420, 5.440) um",
    "pair rise FN: rise_fn_left (widedrive__buf_8 MY) and rise_fn_right (widedrive__inv_8 R180) "
    "meet at (8.740, 16.320) um",
    "pair fall FN: fall_fn_left (widedrive__inv_8 R180) and fall_fn_right (widedrive__clkbuf_16 MY) "
    "meet at (33.120, 16.320) um",
]
PASS_LINE = ("corner pairs: PASS (4 pairs among 8 instances, rise N 1, fall N 1, rise FN 1, fall FN 1, "
             "each of 4 cells in a pair)")


def report(case, cells=CELLS):
    path = CASES / case
    return corner_pairs.report(path.read_text(), cells, str(path))


def pair_kinds(lines):
    return [line.split(":")[0] for line in lines[:-1]]


def run(odb, *options, **keywords):
    return subprocess.run([sys.executable, str(TOOL), str(odb), *options],
                          capture_output=True, text=True, timeout=400, cwd=ROOT, **keywords)


# dumps
@pytest.mark.parametrize("case", ["pass.tsv", "pass_reversed.tsv"])
def test_pair_of_each_kind_passes_in_either_order(case):
    code, lines = report(case)
    assert code == 0
    assert lines == PASS_PAIRS + [PASS_LINE]


def test_rows_change_nothing():
    # the instances of pass.tsv on four widedrive_dbl rows
    assert report("pairs.tsv") == report("pass.tsv")


@pytest.mark.parametrize("case, kind", [
    ("no_rise_n.tsv", "rise N"),
    ("no_fall_n.tsv", "fall N"),
    ("no_rise_fn.tsv", "rise FN"),
    ("no_fall_fn.tsv", "fall FN"),
])
def test_each_missing_kind_fails(case, kind):
    code, lines = report(case)
    assert code == 1
    assert lines[-1] == f"corner pairs: FAIL (no {kind} pair) with 3 pairs among 8 instances"
    assert f"pair {kind}" not in pair_kinds(lines)
    assert len(lines) == 4


@pytest.mark.parametrize("case, kind", [
    ("one_site_apart.tsv", "rise N"),
    ("one_site_over.tsv", "rise N"),
    ("one_unit_apart.tsv", "rise N"),
    ("one_unit_over.tsv", "fall FN"),
    ("row_apart.tsv", "fall N"),
    ("same_row.tsv", "rise FN"),
])
def test_right_cell_off_the_corner_is_no_pair(case, kind):
    code, lines = report(case)
    assert code == 1
    assert lines[-1] == f"corner pairs: FAIL (no {kind} pair) with 3 pairs among 8 instances"


def test_unplaced_cell_at_the_corner_is_no_pair():
    code, lines = report("unplaced.tsv")
    assert code == 1
    assert lines[-1] == "corner pairs: FAIL (no fall FN pair) with 3 pairs among 8 instances, 1 of them not placed"


def test_mixed_flips_are_no_pair():
    code, lines = report("mixed_flips.tsv")
    assert code == 1
    assert lines == [
        "corner pairs: FAIL (no rise N pair, no fall N pair, no rise FN pair, no fall FN pair, "
        "widedrive__inv_8 in no pair, widedrive__buf_8 in no pair, widedrive__clkbuf_16 in no pair, "
        "widedrive__clkinv_16 in no pair) with 0 pairs among 8 instances"]


def test_listed_cell_in_no_pair_fails():
    code, lines = report("lonely_cell.tsv")
    assert code == 1
    assert pair_kinds(lines) == ["pair rise N", "pair fall N", "pair rise FN", "pair fall FN"]
    assert lines[-1] == "corner pairs: FAIL (widedrive__inv_8 in no pair) with 4 pairs among 9 instances"


def test_listed_cell_without_instances_fails():
    code, lines = report("pass.tsv", CELLS + ["widedrive__inv_4"])
    assert code == 1
    assert lines[-1] == "corner pairs: FAIL (widedrive__inv_4 in no pair) with 4 pairs among 8 instances"


def test_only_listed_cells_make_pairs():
    # without buf_8, the fall N and rise FN pairs lose a cell each
    code, lines = report("pass.tsv", ["widedrive__inv_8", "widedrive__clkbuf_16", "widedrive__clkinv_16"])
    assert code == 1
    assert lines[-1] == "corner pairs: FAIL (no fall N pair, no rise FN pair) with 2 pairs among 6 instances"


def test_dump_without_listed_cells_cannot_be_judged():
    # the shared parser's own failures are tested in test_tap_distance.py
    message = "no instance of widedrive__inv_8, widedrive__buf_8, widedrive__clkbuf_16, widedrive__clkinv_16"
    with pytest.raises(corner_pairs.InputError) as error:
        report("empty.tsv")
    assert message in str(error.value)


def test_empty_cell_list_cannot_be_judged():
    with pytest.raises(corner_pairs.InputError, match="the cell list is empty"):
        report("pass.tsv", [])


# command line and the shared dump runner
def test_missing_odb_exits_2(tmp_path):
    completed = run(tmp_path / "absent.odb", "--cells", ",".join(CELLS))
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert f"{tmp_path / 'absent.odb'}: no such file" in completed.stderr


def test_openroad_not_found_exits_2(tmp_path):
    odb = tmp_path / "block.odb"
    odb.write_text("")
    completed = run(odb, "--cells", ",".join(CELLS), "--openroad", str(tmp_path / "openroad"))
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert f"{tmp_path / 'openroad'} not found" in completed.stderr


def test_openroad_failing_exits_2(tmp_path):
    odb = tmp_path / "block.odb"
    odb.write_text("not a database\n")
    completed = run(odb, "--cells", ",".join(CELLS))
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert "openroad exited" in completed.stderr
    assert "not an OpenDB Database" in completed.stderr


def test_openroad_failing_shows_its_last_lines_without_the_stack_trace(tmp_path):
    odb = tmp_path / "block.odb"
    odb.write_text("")
    crashing = tmp_path / "openroad"
    crashing.write_text("#!/bin/sh\nfor line in 1 2 3 4 5 6; do echo \"said $line\"; done\n"
                        "echo ' 0# frame zero' >&2\necho ' 1# frame one' >&2\nexit 134\n")
    crashing.chmod(0o755)
    completed = run(odb, "--cells", ",".join(CELLS), "--openroad", str(crashing))
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert completed.stderr == (f"corner_pairs: {crashing} exited 134 on {odb}\n"
                                "said 2\nsaid 3\nsaid 4\nsaid 5\nsaid 6\n")


def test_openroad_time_out_exits_2(tmp_path):
    odb = tmp_path / "block.odb"
    odb.write_text("")
    slow = tmp_path / "openroad"
    slow.write_text("#!/bin/sh\nexec sleep 30\n")
    slow.chmod(0o755)
    completed = run(odb, "--cells", ",".join(CELLS), "--openroad", str(slow), "--timeout", "1")
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert "did not dump" in completed.stderr and "within 1 s" in completed.stderr


def test_openroad_writing_no_dump_exits_2(tmp_path):
    odb = tmp_path / "block.odb"
    odb.write_text("")
    silent = tmp_path / "openroad"
    silent.write_text("#!/bin/sh\nexit 0\n")
    silent.chmod(0o755)
    completed = run(odb, "--cells", ",".join(CELLS), "--openroad", str(silent))
    assert completed.returncode == 2
    assert "wrote no dump" in completed.stderr


def test_unreadable_config_exits_2(tmp_path):
    config = tmp_path / "widedrive.toml"
    config.write_text("[library]\ncells = \"widedrive__inv_8\"\n")
    completed = run(tmp_path / "absent.odb", "--config", str(config))
    assert completed.returncode == 2
    assert "[library] cells is not a list of names" in completed.stderr


# ODBs from placement cases
def make_odb(tmp_path, case):
    lefs = ([placement_cases.kit_lef("sky130_fd_sc_hd.tlef"), placement_cases.our_lef("widedrive_site.lef")]
            + [placement_cases.our_lef(f"{cell}.lef") for cell in CELLS])
    odb = placement_cases.make_odb(tmp_path, CASES / case, lefs)
    assert placement_cases.dump_contents(odb) == placement_cases.case_contents(CASES / case)
    return odb


def central_config(tmp_path):
    """A configuration of the four cells that the placement cases hold."""
    config = tmp_path / "central.toml"
    config.write_text("[library]\ncells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]\n")
    return config


def test_odb_with_pairs_of_each_kind_passes(tmp_path):
    completed = run(make_odb(tmp_path, "pairs.tsv"), "--config", central_config(tmp_path))
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == PASS_PAIRS + [PASS_LINE]


def test_odb_without_flipped_pairs_fails(tmp_path):
    completed = run(make_odb(tmp_path, "no_fn_pairs.tsv"), "--config", central_config(tmp_path))
    assert completed.returncode == 1, completed.stderr
    assert completed.stdout.splitlines() == PASS_PAIRS[:2] + [
        "corner pairs: FAIL (no rise FN pair, no fall FN pair, widedrive__inv_8 in no pair) "
        "with 2 pairs among 8 instances"]
