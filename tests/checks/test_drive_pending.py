"""Tests of tools/drive_pending.py on the tables and pending lists of tests/cases/drive_pending and made-up tables."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "drive_pending.py"
CASES = ROOT / "tests" / "cases" / "drive_pending"
FIGURES = CASES / "figures.tsv"
PENDING = CASES / "pending"
sys.path.insert(0, str(ROOT / "benches" / "drive"))

import report  # noqa: E402

CELL_LINE = re.compile(
    r"^drive_pending (\S+): slower at (\d+) of (\d+) points, worst (\S+) ps \((\S+)%\) at (\S+) pF, (rise|fall), "
    r"against (\S+) \((\S+) against (\S+) ps\)$", re.MULTILINE)
LISTED = [
    "plan:drive:widedrive__inv_8:fall:0.0005pF",
    "plan:drive:widedrive__buf_8:rise:0.001785pF",
    "plan:drive:widedrive__buf_8:fall:0.001785pF",
]


def run(table, pending, *options):
    return subprocess.run([sys.executable, str(TOOL), str(table), str(pending), *options],
                          capture_output=True, text=True, timeout=60)


def cells(completed):
    return {match[0]: {"slower": int(match[1]), "points": int(match[2]), "ps": match[3], "percent": match[4],
                       "load": match[5], "edge": match[6], "kit": match[7], "ours_ps": float(match[8]),
                       "kit_ps": float(match[9])}
            for match in CELL_LINE.findall(completed.stdout)}


@pytest.fixture
def pending(tmp_path):
    def write(*keys, extra=""):
        path = tmp_path / "pending"
        path.write_text("# test case of tools/drive_pending.py, written by tests/checks/test_drive_pending.py\n"
                        "plan:cell:widedrive__inv_4                           not in the sizing file yet\n"
                        + "".join(f"{key:<52} made-up reason\n" for key in keys) + extra)
        return path
    return write


def test_case_files_say_what_they_are():
    for path in sorted(CASES.iterdir()):
        first = path.read_text().splitlines()[0]
        assert first.startswith("#") and "test case" in first, path.name
        broken = path.name not in ("figures.tsv", "pending", "d24.tsv", "d24_cells.toml")
        assert ("deliberate test case" in first) == broken, path.name


# the listed points of the case files

def test_every_slower_point_listed_passes():
    completed = run(FIGURES, PENDING)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    found = cells(completed)
    assert found["widedrive__inv_8"] == {
        "slower": 1, "points": 4, "ps": "+0.001", "percent": "+0.004", "load": "0.0005", "edge": "fall",
        "kit": "sky130_fd_sc_hd__inv_8", "ours_ps": 26.001, "kit_ps": 26.0}
    assert found["widedrive__buf_8"] == {
        "slower": 2, "points": 4, "ps": "+8.7", "percent": "+6.6", "load": "0.001785", "edge": "rise",
        "kit": "sky130_fd_sc_hd__buf_8", "ours_ps": 140.5, "kit_ps": 131.8}
    assert "drive_pending: pass, each of the 3 slower points has its row" in completed.stdout


def test_just_slower_needs_its_row(pending):
    completed = run(FIGURES, pending(*LISTED[1:]))
    assert completed.returncode == 1
    assert (f"drive_pending: FAIL {FIGURES}:3: widedrive__inv_8 is slower than sky130_fd_sc_hd__inv_8 on the fall "
            "at 0.0005 pF (26.001 against 26 ps)") in completed.stdout
    assert "has no row plan:drive:widedrive__inv_8:fall:0.0005pF" in completed.stdout


def test_equal_is_not_slower(pending):
    path = pending(*LISTED, "plan:drive:widedrive__inv_8:rise:0.001785pF")
    completed = run(FIGURES, path)
    assert completed.returncode == 1
    assert (f"{path}:6: row plan:drive:widedrive__inv_8:rise:0.001785pF has nothing under it, ours is not slower "
            f"there (62.3 against 62.3 ps, {FIGURES}:4)") in completed.stdout
    assert completed.stdout.count("FAIL") == 1


@pytest.mark.parametrize("key, says", [
    ("plan:drive:widedrive__inv_8:fall:0.29pF",
     "holds no load 0.29 pF of widedrive__inv_8 (its loads: 0.0005 0.001785 pF)"),
    ("plan:drive:widedrive__clkinv_16:rise:0.0005pF", "holds no cell widedrive__clkinv_16"),
])
def test_row_with_nothing_under_it_fails(pending, key, says):
    path = pending(*LISTED, key)
    completed = run(FIGURES, path)
    assert completed.returncode == 1
    assert f"drive_pending: FAIL {path}:6: row {key} has nothing under it, {FIGURES} {says}" in completed.stdout


def test_load_not_printed_with_4g_is_neither_row_nor_point(pending):
    completed = run(FIGURES, pending(LISTED[0], "plan:drive:widedrive__buf_8:rise:0.0017851pF", LISTED[2]))
    assert completed.returncode == 1
    assert "row plan:drive:widedrive__buf_8:rise:0.0017851pF has nothing under it" in completed.stdout
    assert "has no row plan:drive:widedrive__buf_8:rise:0.001785pF" in completed.stdout


@pytest.mark.parametrize("extra, says", [
    ("plan:drive:widedrive__inv_8                          wiring cost above the kit's\n",
     ":6: row plan:drive:widedrive__inv_8 is not plan:drive:CELL:EDGE:LOADpF"),
    ("plan:drive:widedrive__inv_8:tphl:0.0005pF            made-up reason\n", "is not plan:drive:CELL:EDGE:LOADpF"),
    ("plan:drive:widedrive__inv_8:fall:0.0005              made-up reason\n", "is not plan:drive:CELL:EDGE:LOADpF"),
    ("plan:drive:widedrive__inv_8:fall:0.0005pF\n", ":6: row plan:drive:widedrive__inv_8:fall:0.0005pF has no reason"),
    ("plan:drive:widedrive__buf_8:fall:0.001785pF          again\n",
     ":6: row plan:drive:widedrive__buf_8:fall:0.001785pF is also on line 5"),
])
def test_unreadable_rows_fail(pending, extra, says):
    completed = run(FIGURES, pending(*LISTED, extra=extra))
    assert completed.returncode == 1
    assert "drive_pending: FAIL " in completed.stderr and says in completed.stderr


# files that cannot be read

def test_missing_files_fail(tmp_path):
    completed = run(tmp_path / "drive.tsv", PENDING)
    assert completed.returncode == 1
    assert f"drive_pending: FAIL {tmp_path / 'drive.tsv'}: cannot read the figure table" in completed.stderr
    completed = run(FIGURES, tmp_path / "pending")
    assert completed.returncode == 1
    assert f"drive_pending: FAIL {tmp_path / 'pending'}: cannot read the pending list" in completed.stderr
    completed = run(FIGURES, tmp_path)
    assert completed.returncode == 1 and "cannot read the pending list" in completed.stderr


@pytest.mark.parametrize("case, says", [
    ("garbled.tsv", ":7: 'fast' is not a number"),
    ("short_line.tsv", ":5: 14 fields, not 15"),
    ("no_kit.tsv", ":11: pair widedrive__buf_8 has no kit extracted netlist"),
    ("missing_load.tsv", ":7: pair widedrive__inv_8, kit extracted netlist is not at the loads 0.0005 0.0017851 pF; "
                         "it lacks the load 0.0017851 pF"),
])
def test_faulty_table_fails_naming_file_and_line(case, says):
    completed = run(CASES / case, PENDING)
    assert completed.returncode == 1
    assert f"drive_pending: FAIL {CASES / case}{says}" in completed.stderr


def test_table_without_its_first_line_fails(tmp_path):
    path = tmp_path / "drive.tsv"
    path.write_text("".join(FIGURES.read_text().splitlines(keepends=True)[1:]))
    completed = run(path, PENDING)
    assert completed.returncode == 1 and f"{path}:1: the first line does not name its writer" in completed.stderr


# the worst point over edges and loads

LOADS = (0.001, 0.01, 0.1)


def made_up_table(path, differences):
    """One pair, the kit at 50 ps times the load's place on each edge, ours that plus differences[place][edge]."""
    rows = []
    for side, cell in (("ours", "widedrive__inv_8"), ("kit", "sky130_fd_sc_hd__inv_8")):
        for netlist in report.KINDS:
            for index, load in enumerate(LOADS):
                delays = {edge: 50.0 * (index + 1) + (differences[index][edge] if side == "ours" else 0.0)
                          for edge in report.EDGE_FIGURES}
                if netlist == "schematic":
                    delays = {edge: 0.8 * delay for edge, delay in delays.items()}
                row = {name: 1.0 for name in report.NUMBER_FIELDS}
                row.update(pair="widedrive__inv_8", side=side, cell=cell, netlist=netlist, load_pf=load,
                           tplh_ps=delays["rise"], tphl_ps=delays["fall"])
                rows.append(row)
    report.write_table(path, report.Table("tests/checks/test_drive_pending.py as a test case", "made-up", rows))
    return path


@pytest.mark.parametrize("index, edge", [(0, "rise"), (0, "fall"), (2, "rise"), (2, "fall")])
def test_worst_over_edges_and_loads(tmp_path, pending, index, edge):
    # The worst point is beside a lesser one on the other edge and one on the same edge at the other end,
    # which is the worst in percent where the worst in ps is at the heaviest load.
    other = "fall" if edge == "rise" else "rise"
    differences = [{"rise": -3.0, "fall": -4.0} for load in LOADS]
    differences[index][edge] = 3.5
    differences[index][other] = 2.5
    differences[2 - index][edge] = 3.0
    table = made_up_table(tmp_path / "drive.tsv", differences)

    keys = [f"plan:drive:widedrive__inv_8:{edge}:{LOADS[index]:.4g}pF",
            f"plan:drive:widedrive__inv_8:{other}:{LOADS[index]:.4g}pF",
            f"plan:drive:widedrive__inv_8:{edge}:{LOADS[2 - index]:.4g}pF"]
    completed = run(table, pending(*keys))
    assert completed.returncode == 0, completed.stdout + completed.stderr
    found = cells(completed)["widedrive__inv_8"]
    assert (found["slower"], found["points"]) == (3, 6)
    percent = "+7.0" if index == 0 else "+2.3"
    assert (found["ps"], found["percent"], found["load"], found["edge"]) == ("+3.5", percent, f"{LOADS[index]:g}", edge)

    read = report.read_table(table)
    worst = report.worst(report.points(read, "widedrive__inv_8"))
    assert (worst.load_pf, worst.edge, worst.difference_ps) == (LOADS[index], edge, pytest.approx(3.5))


def test_worst_of_a_faster_cell_is_the_nearest_to_the_kit(tmp_path, pending):
    differences = [{"rise": -9.0, "fall": -4.0}, {"rise": -1.5, "fall": -2.0}, {"rise": -7.0, "fall": -3.0}]
    completed = run(made_up_table(tmp_path / "drive.tsv", differences), pending())
    assert completed.returncode == 0, completed.stdout + completed.stderr
    found = cells(completed)["widedrive__inv_8"]
    assert (found["slower"], found["ps"], found["load"], found["edge"]) == (0, "-1.5", "0.01", "rise")
    assert "pass, no point is slower" in completed.stdout


def test_loads_that_print_alike_fail(tmp_path, pending):
    path = made_up_table(tmp_path / "drive.tsv", [{"rise": -1.0, "fall": -1.0}] * 3)
    path.write_text(path.read_text().replace("\t0.01\t", "\t0.0010001\t"))
    completed = run(path, pending())
    assert completed.returncode == 1
    assert "has loads 0.001 and 0.0010001 pF, which print alike as 0.001 pF" in completed.stderr


def test_kit_delay_of_zero_fails(tmp_path, pending):
    lines = FIGURES.read_text().splitlines()
    lines[6] = lines[6].replace("\t59.1\t", "\t0\t")
    path = tmp_path / "drive.tsv"
    path.write_text("\n".join(lines) + "\n")
    completed = run(path, PENDING)
    assert completed.returncode == 1
    assert (f"{path}: line 7, widedrive__inv_8: the kit's extracted tplh_ps at 0.0005 pF is not positive"
            in completed.stderr)


# a D24 cell beside the kit's D16 at 1.5 times its loads

D24_ROW = "plan:drive:widedrive__inv_24:fall:0.00075pF"


def test_a_d24_row_is_named_by_our_load(pending):
    completed = run(CASES / "d24.tsv", pending(D24_ROW), "--cells", str(CASES / "d24_cells.toml"))
    assert completed.returncode == 0, completed.stdout + completed.stderr
    found = cells(completed)["widedrive__inv_24"]
    assert (found["slower"], found["points"], found["load"], found["edge"]) == (1, 4, "0.00075", "fall")


def test_a_d24_slower_point_without_its_row_fails(pending):
    completed = run(CASES / "d24.tsv", pending(), "--cells", str(CASES / "d24_cells.toml"))
    assert completed.returncode == 1
    assert f"has no row {D24_ROW}" in completed.stdout


def test_a_d24_table_read_without_its_scale_fails(pending, tmp_path):
    unscaled = tmp_path / "cells.toml"
    unscaled.write_text((CASES / "d24_cells.toml").read_text().replace("load_scale = 1.5\n", ""))
    completed = run(CASES / "d24.tsv", pending(D24_ROW), "--cells", str(unscaled))
    assert completed.returncode == 1
    assert "our loads and the kit's differ" in completed.stderr


def test_a_missing_cell_list_fails(pending, tmp_path):
    completed = run(CASES / "d24.tsv", pending(D24_ROW), "--cells", str(tmp_path / "nothing.toml"))
    assert completed.returncode == 1
    assert "cannot read the cell list" in completed.stderr
