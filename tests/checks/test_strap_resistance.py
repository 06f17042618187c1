"""Tests of tools/strap_resistance.py on hand-written netlists and on extracted inv_8 and clkbuf_16 cells."""

import math
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "strap_resistance.py"
CASES = ROOT / "tests" / "cases" / "strap_resistance"
INV_8 = CASES / "inv_8.spice"
CROSSING_CUT = CASES / "inv_8_crossing_cut.spice"
CLKBUF_16 = CASES / "clkbuf_16.spice"
CLKBUF_16_CUT = CASES / "clkbuf_16_crossing_cut.spice"
KIT_INV_8 = ROOT / "tests" / "fixtures" / "strap_resistance" / "sky130_fd_sc_hd__inv_8.spice"

# Project bound between the two nfet bands of an output. Magic's device-terminal resistors
# alone account for much of it (five drains in parallel in each band, and two bands in
# series). The generated inv_8 gives 205 ohm and the copy with its li1 crossing under VPWR
# cut gives 416 ohm, so 300 ohm sits about 1.5 times above the good layout and 1.4 times
# below the broken one.
BOUND = 300.0

# clkbuf_16 has eight drains in each band where inv_8 has five, and the terminal resistors
# of each band are in parallel, so its bound is inv_8's scaled by 5/8 (187.5 ohm), taken
# down to 185 ohm. The generated cell gives 148 ohm and the copy with the crossing cut
# 220 ohm, 1.25 times below and 1.19 times above the bound.
CLKBUF_16_BOUND = 185.0

RESULT = re.compile(
    r"strap_resistance (\S+) (\S+) = (\S+) ohm \(bound (\S+) ohm, bands of (\d+) and (\d+) nfets\)")


def run(netlist, net="Y", rail="VGND", bound=60.0):
    return subprocess.run(
        [sys.executable, str(TOOL), str(netlist), "--net", net, "--rail", rail, "--max-ohm", str(bound)],
        capture_output=True, text=True, timeout=60)


def result(completed):
    lines = completed.stdout.splitlines()
    assert len(lines) == 3, completed.stdout + completed.stderr
    match = RESULT.fullmatch(lines[0])
    assert match, lines[0]
    cell, net, value, bound, first_count, second_count = match.groups()
    bands = []
    for number, line in enumerate(lines[1:], start=1):
        label, _, devices = line.partition(": ")
        assert label == f"band {number}", line
        bands.append(devices.split())
    assert [len(devices) for devices in bands] == [int(first_count), int(second_count)]
    return {"cell": cell, "net": net, "ohm": float(value), "bound": float(bound), "bands": bands}


def line_of(path, start):
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if text.startswith(start):
            return number
    raise AssertionError(f"{path} has no line starting {start!r}")


# generated cells
INV_8_BANDS = [["X1", "X6", "X10", "X12", "X14"], ["X2", "X3", "X5", "X7", "X9"]]


def test_generated_inv_8_passes():
    assert INV_8.read_text().startswith("* widedrive__inv_8 from `widedrive build`")
    completed = run(INV_8, bound=BOUND)
    assert completed.returncode == 0, completed.stderr
    found = result(completed)
    assert found["cell"] == "widedrive__inv_8"
    assert found["ohm"] == pytest.approx(205.1, abs=0.1)
    assert found["bands"] == INV_8_BANDS
    assert completed.stderr == ""


CLKBUF_16_BANDS = [["X1", "X5", "X10", "X12", "X15", "X20", "X24", "X26"],
                   ["X2", "X8", "X14", "X16", "X17", "X22", "X23", "X28"]]


def test_generated_clkbuf_16_passes():
    assert CLKBUF_16.read_text().startswith("* widedrive__clkbuf_16 from `widedrive build`")
    completed = run(CLKBUF_16, net="X", bound=CLKBUF_16_BOUND)
    assert completed.returncode == 0, completed.stderr
    found = result(completed)
    assert found["cell"] == "widedrive__clkbuf_16"
    assert found["ohm"] == pytest.approx(148.0, abs=0.1)
    assert found["bands"] == CLKBUF_16_BANDS


def test_clkbuf_16_cut_crossing_fails():
    assert CLKBUF_16_CUT.read_text().startswith("* deliberate test case: widedrive__clkbuf_16")
    completed = run(CLKBUF_16_CUT, net="X", bound=CLKBUF_16_BOUND)
    assert completed.returncode == 1
    found = result(completed)
    assert found["ohm"] == pytest.approx(220.4, abs=0.1)
    assert found["bands"] == CLKBUF_16_BANDS
    assert f"not below {CLKBUF_16_BOUND:g} ohm" in completed.stderr


def test_cut_crossing_fails():
    assert CROSSING_CUT.read_text().startswith("* deliberate test case: widedrive__inv_8")
    completed = run(CROSSING_CUT, bound=BOUND)
    assert completed.returncode == 1
    found = result(completed)
    assert found["ohm"] == pytest.approx(416.2, abs=0.1)
    assert found["bands"] == INV_8_BANDS
    assert f"not below {BOUND:g} ohm" in completed.stderr


# hand-written cases
@pytest.mark.parametrize("name, strap, code", [
    ("two_band_under.spice", 83.8, 0),
    ("two_band_past.spice", 84.2, 1),
])
def test_two_bands_around_the_bound(name, strap, code):
    completed = run(CASES / name, bound=60)
    assert completed.returncode == code, completed.stderr
    found = result(completed)
    assert found["cell"] == "widedrive__inv_4"
    lower = 1 / (1 / 10 + 1 / 15)
    upper = 1 / (1 / 20 + 1 / 30)
    assert found["ohm"] == pytest.approx(lower + strap / 2 + upper, abs=1e-3)
    assert found["bands"] == [["X0", "X1"], ["X4", "X5"]]
    if code:
        assert "not below 60 ohm" in completed.stderr


@pytest.mark.parametrize("name", ["order_forward.spice", "order_reverse.spice"])
def test_same_figure_in_either_order(name):
    completed = run(CASES / name)
    assert completed.returncode == 0, completed.stderr
    found = result(completed)
    lower = 1 / (1 / 5 + 1 / 20)
    across = 1 / (1 / 30 + 1 / (50 + 70))
    assert found["ohm"] == pytest.approx(lower + across + 11, abs=1e-3)
    assert found["bands"] == [["X0", "X1"], ["X4", "X5"]]


def test_disconnected_bands_fail():
    completed = run(CASES / "disconnected.spice")
    assert completed.returncode == 1
    found = result(completed)
    assert found["ohm"] == math.inf
    assert found["bands"] == [["X0", "X1"], ["X4", "X5"]]
    assert "pieces that no resistor joins" in completed.stderr


# band count
def test_kit_inv_8_has_one_band():
    assert KIT_INV_8.read_text().splitlines()[0].startswith("* made by signoff extract")
    completed = run(KIT_INV_8, bound=BOUND)
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert (f"{KIT_INV_8}: found 1 band of nfets between net Y and rail VGND, not 2 "
            "(band 1: X2, X3, X6, X8, X11, X12, X13, X15)") in completed.stderr


def test_three_bands_exit_2():
    netlist = CASES / "three_bands.spice"
    completed = run(netlist)
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert (f"{netlist}: found 3 bands of nfets between net Y and rail VGND, not 2 "
            "(band 1: X0, X1; band 2: X4; band 3: X5)") in completed.stderr


def test_rail_without_nfets_exits_2():
    netlist = CASES / "two_band_under.spice"
    completed = run(netlist, rail="VPWR")
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert f"{netlist}: no nfet has one terminal on net Y and the other on rail VPWR" in completed.stderr


# bad input
def bad_inputs(tmp_path):
    under = CASES / "two_band_under.spice"
    fields = CASES / "garbled_resistor_fields.spice"
    value = CASES / "garbled_resistor_value.spice"
    no_devices = CASES / "no_devices.spice"
    single = CASES / "single_contact.spice"
    absent = tmp_path / "absent.spice"
    shared = tmp_path / "shared_drain.spice"
    shared.write_text(under.read_text().replace("X4 Y__label5xt4", "X4 Y__label5xt0"))
    return {
        "missing file": (absent, "Y", "VGND", f"{absent}: cannot read"),
        "resistor without value": (fields, "Y", "VGND", f"{fields}:{line_of(fields, 'Rw3 ')}: Rw3 needs"),
        "resistor value unreadable": (
            value, "Y", "VGND", f"{value}:{line_of(value, 'Rw4 ')}: Rw4 has an unreadable"),
        "missing net": (under, "X", "VGND", f"{under}:{line_of(under, '.subckt')}: net X does not appear"),
        "missing rail": (under, "Y", "VSS", f"{under}:{line_of(under, '.subckt')}: rail VSS does not appear"),
        "rail is the net": (under, "Y", "Y", "--net Y and --rail Y name overlapping nets"),
        "no devices on net": (
            no_devices, "Y", "VGND", f"{no_devices}:{line_of(no_devices, 'X2 ')}: net Y first appears"),
        "one contact node": (single, "Y", "VGND", f"{single}:{line_of(single, 'X0 ')}: every contact"),
        "bands share a drain": (shared, "Y", "VGND", f"{shared}: the drains of both bands on net Y are one node"),
    }


@pytest.mark.parametrize("case", [
    "missing file", "resistor without value", "resistor value unreadable", "missing net",
    "missing rail", "rail is the net", "no devices on net", "one contact node", "bands share a drain",
])
def test_bad_input_exits_2(tmp_path, case):
    netlist, net, rail, message = bad_inputs(tmp_path)[case]
    completed = run(netlist, net=net, rail=rail)
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert message in completed.stderr


@pytest.mark.parametrize("bound", [0, -5, "nan", "inf"])
def test_bound_must_be_positive(bound):
    completed = run(CASES / "two_band_under.spice", bound=bound)
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert "--max-ohm must be a positive number" in completed.stderr


# independent solve
def inverse(matrix):
    size = len(matrix)
    work = [row[:] + [1.0 if column == index else 0.0 for column in range(size)]
            for index, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        work[column], work[pivot] = work[pivot], work[column]
        scale = work[column][column]
        work[column] = [entry / scale for entry in work[column]]
        for row in range(size):
            if row != column and work[row][column] != 0.0:
                factor = work[row][column]
                work[row] = [entry - factor * lead for entry, lead in zip(work[row], work[column])]
    return [row[size:] for row in work]


def independent_band_resistance(path, net, rail):
    # Our own reading of a flat Magic netlist, grounded at the port node rather than at a band
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("*")]
    assert not any(fields[0].startswith("+") for fields in lines)
    resistors = [(fields[1], fields[2], float(fields[3])) for fields in lines if fields[0].startswith("R")]
    assert all(ohm > 0 for _, _, ohm in resistors)

    def of(node, name):
        return node.split("__")[0] == name

    # rows of the rail, cut at the port node
    neighbours = defaultdict(set)
    for first, second, _ in resistors:
        if of(first, rail) and rail not in (first, second):
            neighbours[first].add(second)
            neighbours[second].add(first)
    row_of = {}
    for start in sorted(neighbours):
        if start in row_of:
            continue
        row_of[start] = start
        stack = [start]
        while stack:
            for other in neighbours[stack.pop()]:
                if other not in row_of:
                    row_of[other] = start
                    stack.append(other)

    # each band's drains as one node
    bands = defaultdict(list)
    for fields in lines:
        if fields[0].startswith("X") and "nfet" in fields[5]:
            drain, source = fields[1], fields[3]
            output, other = (drain, source) if of(drain, net) else (source, drain)
            if of(output, net) and of(other, rail):
                bands[row_of.get(other, other)].append(output)
    assert len(bands) == 2
    node_of = {}
    for label, outputs in zip(("lower", "upper"), bands.values()):
        for output in outputs:
            node_of[output] = label

    others = sorted({node_of.get(node, node) for first, second, _ in resistors if of(first, net)
                     for node in (first, second)} - {net})
    index = {node: position for position, node in enumerate(others)}
    matrix = [[0.0] * len(others) for _ in others]
    for first, second, ohm in resistors:
        if not of(first, net):
            continue
        first, second = node_of.get(first, first), node_of.get(second, second)
        if first == second:
            continue
        for node, other in ((first, second), (second, first)):
            if node != net:
                matrix[index[node]][index[node]] += 1.0 / ohm
                if other != net:
                    matrix[index[node]][index[other]] -= 1.0 / ohm
    transfer = inverse(matrix)
    lower, upper = index["lower"], index["upper"]
    return transfer[lower][lower] + transfer[upper][upper] - 2.0 * transfer[lower][upper]


@pytest.mark.parametrize("netlist", [INV_8, CROSSING_CUT])
def test_inv_8_against_independent_solve(netlist):
    found = result(run(netlist, bound=BOUND))
    assert found["ohm"] == pytest.approx(independent_band_resistance(netlist, "Y", "VGND"), rel=0.01)
