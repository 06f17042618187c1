"""Tests of tools/clock_balance.py on the made-up Liberty files of tests/cases/clock_balance."""

import filecmp
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "clock_balance.py"
CASES = ROOT / "tests" / "cases" / "clock_balance"
BALANCE = CASES / "balance.lib"
FAULTS = CASES / "faults.lib"

FIGURE = re.compile(r"clock_balance (\S+) (\S+): (\S+)% at load (\S+) pF, rise (\S+) ns against fall (\S+) ns, "
                    r"input transition (\S+) ns")


def run(liberty, *cells, pending=""):
    return subprocess.run([sys.executable, str(TOOL), str(liberty), *cells, "--pending", str(pending)],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def pending(tmp_path):
    def write(*rows):
        path = tmp_path / "pending"
        path.write_text("# What is not met or not built yet, one row each: KEY  reason.\n\n"
                        "widedrive:routed                                     the register bank is not routed yet\n"
                        + "".join(row + "\n" for row in rows))
        return path
    return write


def figure(completed):
    match = FIGURE.search(completed.stdout)
    assert match, completed.stdout + completed.stderr
    cell, pin, percent, load, rise, fall, transition = match.groups()
    return {"cell": cell, "pin": pin, "percent": percent, "load": float(load),
            "rise": float(rise), "fall": float(fall), "transition": float(transition)}


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), "--out", str(tmp_path)], check=True)
    for name in ("balance.lib", "faults.lib", "truncated.lib"):
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


# the 10% limit, each edge the slower in turn

@pytest.mark.parametrize("cell, rise, fall", [("rise_past", 0.2, 0.17998), ("fall_past", 0.17998, 0.2)])
def test_just_past_the_limit_fails(pending, cell, rise, fall):
    completed = run(BALANCE, cell, pending=pending())
    assert completed.returncode == 1, completed.stdout + completed.stderr
    found = figure(completed)
    assert found["percent"] == "10.01"
    assert (found["rise"], found["fall"]) == (rise, fall)
    assert found["load"] == 0.1055 and found["transition"] == 0.1225
    assert f"{cell}: FAIL, over 10%" in completed.stdout
    assert re.search(rf"^plan:clock_balance:{cell} +\S.* 10\.01% apart", completed.stdout, re.M)


@pytest.mark.parametrize("cell, rise, fall", [("rise_inside", 0.2, 0.18002), ("fall_inside", 0.18002, 0.2)])
def test_just_inside_the_limit_passes(pending, cell, rise, fall):
    completed = run(BALANCE, cell, pending=pending())
    assert completed.returncode == 0, completed.stdout + completed.stderr
    found = figure(completed)
    assert found["percent"] == "9.99"
    assert (found["rise"], found["fall"]) == (rise, fall)
    assert f"{cell}: pass, within 10%" in completed.stdout


# worst over the loads, with the other edge slower at a lesser load

def test_worst_is_the_slower_rise_over_a_slower_fall(pending):
    found = figure(run(BALANCE, "worst_rise", pending=pending()))
    assert found["percent"] == "15.9"
    assert (found["load"], found["rise"], found["fall"]) == (0.4019, 0.2226, 0.1873)


def test_worst_is_the_slower_fall_over_a_slower_rise(pending):
    found = figure(run(BALANCE, "worst_fall", pending=pending()))
    assert found["percent"] == "17.5"
    assert (found["load"], found["rise"], found["fall"]) == (0.001906, 0.033, 0.04)


def test_every_cell_is_printed(pending):
    completed = run(BALANCE, "even", "worst_fall", "rise_inside", pending=pending())
    assert completed.returncode == 1
    assert [m.group(1) for m in FIGURE.finditer(completed.stdout)] == ["even", "worst_fall", "rise_inside"]
    assert completed.stderr == ""


# the pending list

def test_listed_miss_passes(pending):
    row = "plan:clock_balance:worst_fall                        fall_transition 17.5% above rise at 0.0019 pF"
    path = pending(row)
    completed = run(BALANCE, "worst_fall", "even", pending=path)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert f"worst_fall: listed miss, over 10% and on the pending list at {path}:4" in completed.stdout
    assert "even: pass" in completed.stdout


def test_listed_miss_with_another_figure_fails(pending):
    for reason in ("fall_transition 17.2% above rise", "fall_transition 117.5% above rise", "about 17%"):
        completed = run(BALANCE, "worst_fall", pending=pending(f"plan:clock_balance:worst_fall  {reason}"))
        assert completed.returncode == 1, reason
        assert "does not give 17.5%" in completed.stdout
        assert re.search(r"^plan:clock_balance:worst_fall +\S.* 17\.5% apart", completed.stdout, re.M)


def test_row_for_a_cell_within_the_limit_fails(pending):
    completed = run(BALANCE, "even", pending=pending("plan:clock_balance:even  2.5% apart"))
    assert completed.returncode == 1
    assert "even: FAIL, within 10%, so remove the row" in completed.stdout


def test_miss_without_a_row_fails_and_gives_the_row(pending):
    completed = run(BALANCE, "worst_rise", pending=pending("plan:clock_balance:worst_fall  17.5% apart"))
    assert completed.returncode == 1
    assert "worst_rise: FAIL, over 10%; add to" in completed.stdout
    row = re.search(r"^plan:clock_balance:worst_rise +rise_transition and fall_transition 15\.9% apart "
                    r"at 0\.4019 pF in balance_tt_025C_1v80 \(0\.2226 against 0\.1873 ns\).*$", completed.stdout, re.M)
    assert row

    # the reason starts in the column of signoff/pending's own rows
    assert row.group(0).index("rise_transition") == 53


def test_commented_row_does_not_list_a_miss(pending):
    completed = run(BALANCE, "worst_fall", pending=pending("# plan:clock_balance:worst_fall  17.5% apart"))
    assert completed.returncode == 1


def test_pending_list_faults(pending, tmp_path):
    twice = pending("plan:clock_balance:worst_fall  17.5% apart", "plan:clock_balance:worst_fall  17.5% apart")
    completed = run(BALANCE, "worst_fall", pending=twice)
    assert completed.returncode == 2 and "also on line 4" in completed.stderr
    completed = run(BALANCE, "worst_fall", pending=pending("plan:clock_balance:worst_fall"))
    assert completed.returncode == 2 and "has no reason" in completed.stderr
    completed = run(BALANCE, "worst_fall", pending=tmp_path / "absent")
    assert completed.returncode == 2 and "cannot read the pending list" in completed.stderr


# unreadable input

def test_missing_liberty_file(pending, tmp_path):
    completed = run(tmp_path / "widedrive__tt_025C_1v80.lib", "even", pending=pending())
    assert completed.returncode == 2
    assert "widedrive__tt_025C_1v80.lib" in completed.stderr and "No such file" in completed.stderr
    assert completed.stdout == ""


def test_garbled_liberty_file(pending, tmp_path):
    completed = run(CASES / "truncated.lib", "even", pending=pending())
    assert completed.returncode == 2 and "the file ends inside a statement" in completed.stderr
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"\x00\xffwidedrive")
    completed = run(binary, "even", pending=pending())
    assert completed.returncode == 2 and "binary.lib" in completed.stderr


def test_missing_cell(pending):
    completed = run(BALANCE, "widedrive__clkbuf_16", pending=pending())
    assert completed.returncode == 2 and "widedrive__clkbuf_16: no cell of this name" in completed.stderr


@pytest.mark.parametrize("cell, message", [
    ("different_index", "rise_transition and fall_transition have different index_1 or index_2"),
    ("no_fall", "has 0 groups fall_transition"),
    ("two_arcs", "expected one timing arc, found 2"),
    ("five_transitions", "rise_transition has 5 input transitions by 7 loads, not 7 by 7"),
    ("not_a_number", "'0.05l0000' is not a number"),
    ("zero_fall", "a transition at load 0.007262 is not above zero"),
])
def test_faulty_tables(pending, cell, message):
    completed = run(FAULTS, cell, pending=pending())
    assert completed.returncode == 2, completed.stdout
    assert f"{cell}: " in completed.stderr and message in completed.stderr


def test_faulty_cell_does_not_hide_the_others(pending):
    completed = run(BALANCE, "nothing", "even", pending=pending())
    assert completed.returncode == 2
    assert figure(completed)["cell"] == "even"
