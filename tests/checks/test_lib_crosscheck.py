"""Tests of tools/lib_crosscheck.py on hand-written Liberty, Verilog and ngspice output; no ngspice runs."""

import dataclasses
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "lib_crosscheck"
SMALL = CASES / "small.lib"
VERILOG = CASES / "widedrive__inv_8.v"
INV_8 = ROOT / "tests" / "cases" / "strap_resistance" / "inv_8.spice"
sys.path.insert(0, str(ROOT / "tools"))

import lib_crosscheck as check  # noqa: E402

CELL = "widedrive__inv_8"
TT = check.Corner("tt_025C_1v80", "tt", 1.8, 25.0, "typ", "typ", SMALL)
SS = check.Corner("ss_100C_1v60", "ss", 1.6, 100.0, "high", "high", SMALL)


def view(path=SMALL):
    return check.cell_view(check.read_library(path), CELL, path)


def edited(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# internal power

# our deck's inv_8 and clkbuf_16 at the middle grid point at tt; clkbuf_16's edges are the closest
RISE, FALL = 0.0524914, -0.0138094
CLKBUF_16 = (0.0915654, 0.0980424)


@pytest.mark.parametrize("factor, missed", [
    (1.049, False), (1.051, True), (0.951, False), (0.949, True), (2.0, True), (0.5, True)])
def test_power_tolerance(factor, missed):
    for kind, deck in (("rise_power", RISE), ("fall_power", FALL)):
        assert check.compare_power(CELL, TT.name, kind, deck, deck * factor).missed is missed


@pytest.mark.parametrize("rise, fall", [(RISE, FALL), CLKBUF_16])
def test_swapped_power_edges_miss_both(rise, fall):
    assert check.compare_power(CELL, TT.name, "rise_power", rise, fall).missed
    assert check.compare_power(CELL, TT.name, "fall_power", fall, rise).missed
    assert not check.distinct_edges(CELL, TT.name, rise, fall).missed


# apart by more than 5% of the larger: fall above 0.1 / 0.95 or below 0.095
@pytest.mark.parametrize("fall, missed", [(0.1054, False), (0.1052, True), (0.0951, True), (0.0949, False)])
def test_edges_closer_than_the_tolerance_fail(fall, missed):
    assert check.distinct_edges(CELL, TT.name, 0.1, fall).missed is missed


def test_a_miss_names_cell_corner_figure_values_and_limit():
    text = str(check.compare_power(CELL, TT.name, "rise_power[3][3]", RISE, 2 * RISE))
    assert text.startswith(f"{CELL} tt_025C_1v80 rise_power[3][3]: ")
    assert "Liberty 0.104983 pJ" in text and "deck 0.0524914 pJ" in text and "limit 5%" in text
    assert text.endswith("MISSED")


def test_internal_energy_of_a_rising_and_a_falling_output():
    rising = check.Instance(0, view(), (), False, 0.12, 0.02, "rise_power")
    falling = check.Instance(1, view(), (), True, 0.12, 0.02, "fall_power")
    assert rising.output_rises and not falling.output_rises
    internal = 0.05e-12
    leak = -1e-9
    charge = -(0.02e-12 * 1.8 ** 2 + internal) / 1.8 + leak * 10e-9
    values = {"charge": charge, "current": leak}
    assert check.internal_energy_pj(values, rising, 1.8, 10.0) == pytest.approx(0.05, rel=1e-9)
    assert check.internal_energy_pj(values, falling, 1.8, 10.0) == pytest.approx(0.05 + 0.02 * 1.8 ** 2, rel=1e-9)


# max_capacitance

@pytest.mark.parametrize("at, above, missed", [
    (1.5 * 1.0199, 1.6, [False, False]),
    (1.5 * 1.0201, 1.6, [True, False]),
    (1.5 * 0.9801, 1.6, [False, False]),
    (1.5 * 0.9799, 1.6, [True, False]),
    (1.49, 1.5001, [False, False]),
    (1.49, 1.5, [False, True]),
    (0.75, 0.79, [True, True]),
])
def test_max_capacitance_limits(at, above, missed):
    results = check.compare_max_capacitance(CELL, SS.name, 0.66, 1.5, at, above)
    assert [result.missed for result in results] == missed
    assert all("1.5 ns" in str(result) for result in results)


def test_max_capacitance_runs_at_the_sharpest_input():
    specs = check.max_capacitance_instances(view(), "small.lib")
    assert [spec["transition_ns"] for spec in specs] == [0.01] * 4
    assert sorted({spec["role"] for spec in specs}) == ["above max_capacitance", "at max_capacitance"]


def test_tables_starting_at_different_transitions_fail(tmp_path):
    old = 'rise_transition ("del_1_7_7") {\n                    index_1("0.0100000000'
    path = edited(tmp_path, old, old.replace("0.0100000000", "0.0200000000"))
    with pytest.raises(check.CheckError, match="start index_1 at 0.01 and 0.02 ns|start index_1 at 0.02 and 0.01 ns"):
        check.max_capacitance_instances(view(path), "edited.lib")


# specify

def specify(**changes):
    return dataclasses.replace(check.read_specify(VERILOG), **changes)


def missed(results):
    return {result.figure for result in results if result.missed}


def test_specify_at_the_stated_grid_point_passes():
    found = check.read_specify(VERILOG)
    assert (found.transition, found.load, found.rise, found.fall) == ("0.1224740", "0.0227538", "0.0943", "0.0500")
    assert missed(check.compare_specify(CELL, TT.name, view(), found)) == set()


@pytest.mark.parametrize("entry, miss", [(0.0942501, False), (0.0942499, True), (0.0943499, False), (0.0943501, True)])
def test_specify_half_a_digit(entry, miss):
    cell = view()
    cell.timing["cell_rise"].values[3][3] = entry
    results = check.compare_specify(CELL, TT.name, cell, specify())
    assert missed(results) == ({"specify rise"} if miss else set())


def test_swapped_specify_delays_miss():
    results = check.compare_specify(CELL, TT.name, view(), specify(rise="0.0500", fall="0.0943"))
    assert missed(results) == {"specify rise", "specify fall"}


def test_specify_entries_too_close_for_a_swap_miss():
    cell = view()
    cell.timing["cell_fall"].values[3][3] = 0.0942658 + 0.00009
    results = check.compare_specify(CELL, TT.name, cell, specify(fall="0.0944"))
    assert missed(results) == {"specify edges apart"}


@pytest.mark.parametrize("changes, figure", [
    ({"transition": "0.1300000"}, "specify index_1"),
    ({"load": "0.0227600"}, "specify index_2"),
    ({"corner": "ss_100C_1v60"}, "specify corner"),
    ({"target": "X"}, "specify path"),
])
def test_specify_claims_that_miss(changes, figure):
    assert figure in missed(check.compare_specify(CELL, TT.name, view(), specify(**changes)))


@pytest.mark.parametrize("old, new, says", [
    ("    specify\n", "", "found 0"),
    ("(0.0943, 0.0500)", "(0.0943 0.0500)", "garbled line"),
    ("(0.0943, 0.0500)", "(0.094, 0.0500)", "4 decimals"),
    ("        // tt_025C_1v80", "        // at tt_025C_1v80", "garbled line"),
])
def test_garbled_verilog_fails(tmp_path, old, new, says):
    path = tmp_path / "widedrive__inv_8.v"
    path.write_text(VERILOG.read_text().replace(old, new))
    with pytest.raises(check.CheckError, match=says):
        check.read_specify(path)


# Liberty

def test_small_liberty_is_read():
    cell = view()
    assert (cell.input, cell.output, cell.inverting) == ("A", "Y", True)
    assert cell.max_capacitance == pytest.approx(1.035471)
    assert cell.power["rise_power"].at(3, 3) == pytest.approx(0.0856850)
    thresholds = check.library_thresholds(check.read_library(SMALL), TT, SMALL)
    assert (thresholds.slew_low, thresholds.slew_high) == (0.2, 0.8)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(check.CheckError, match="garbled or missing Liberty"):
        check.read_library(tmp_path / "absent.lib")


@pytest.mark.parametrize("old, new, says", [
    ("max_capacitance : 1.0354710000;", "max_capacitance : ;", "max_capacitance has no value"),
    ('"0.0489046000,', '"nan,', "not a number"),
    ("fall_power (", "fall_energy (", "fall_power"),
    ("max_capacitance : 1.0354710000;", "", "no max_capacitance"),
    ('direction : "output";', 'direction : "input";', "one input and one output"),
])
def test_garbled_liberty_fails(tmp_path, old, new, says):
    path = edited(tmp_path, old, new)
    with pytest.raises(check.CheckError, match=says):
        view(path)


def test_truncated_liberty_fails(tmp_path):
    path = tmp_path / "truncated.lib"
    path.write_text("".join(SMALL.read_text().splitlines(keepends=True)[:100]))
    with pytest.raises(check.CheckError, match="ends inside"):
        check.read_library(path)


def test_liberty_of_another_corner_fails():
    with pytest.raises(check.CheckError, match="nom_voltage is 1.8, and corner ss_100C_1v60 has 1.6"):
        check.library_thresholds(check.read_library(SMALL), SS, SMALL)


# ngspice output

EXPECTED = {name: "test" for name in (
    "q_0", "iend_0", "vend_0", "q_1", "iend_1", "vend_1", "slew_2", "slew_3", "slew_4", "slew_5")}


def test_measurements_are_read():
    values = check.read_measurements((CASES / "measures.out").read_text(), EXPECTED, "tt")
    assert values["q_0"] == pytest.approx(-7.01194e-14)
    assert values["vend_1"] == pytest.approx(4.500227e-07)
    assert values["slew_5"] == pytest.approx(1.321040e-09)


@pytest.mark.parametrize("line, says", [
    ("q_1                 =  7.63240e-15x from=  1.00000e-10 to=  2.34333e-08", "garbled value of measurement q_1"),
    ("q_1                 =  0.00000e+00 from=  nan to=  1.00000e-10", "garbled value of measurement q_1"),
    ("q_1                 =", "garbled value of measurement q_1"),
    ("q_1                 =  failed", "measurement q_1 failed"),
    ("", "printed no value for measurement q_1"),
    ("q_0                 =  -7.01194e-14 from=  1.00000e-10 to=  2.34333e-08", "q_0 is printed twice"),
    ("Error: unknown subckt: x_1 in_1 0 0 supply_1 supply_1 out_1 widedrive__inv_9", "ngspice error"),
])
def test_faulty_output_fails(line, says):
    text = re.sub(r"(?m)^q_1 .*$", line, (CASES / "measures.out").read_text())
    with pytest.raises(check.CheckError, match=says):
        check.read_measurements(text, EXPECTED, "tt")


def test_failed_measurement_fails():
    with pytest.raises(check.CheckError, match="measurement slew_3 failed"):
        check.read_measurements((CASES / "failed.out").read_text(), EXPECTED, "tt")


# deck

PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
MODELS = {
    "ss": ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
           "continuous/parameters_cap_high.spice", "corners/ss.spice", "corners/ss/specialized_cells.spice",
           "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"],
    "tt": ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
           "continuous/parameters_cap_nom.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
           "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"],
}
SHARED = [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]


def fake_kit(tmp_path, process):
    folder = tmp_path / "pdk" / check.KIT
    for name in MODELS[process] + SHARED:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
    return tmp_path / "pdk"


def test_ss_deck(tmp_path):
    kit = fake_kit(tmp_path, "ss")
    specs = check.max_capacitance_instances(view(), "small.lib")
    instances = [check.Instance(number=number, ports=PORTS, **spec) for number, spec in enumerate(specs)]
    deck, end = check.deck_text(SS, kit, [INV_8], instances, check.Thresholds(0.2, 0.8))
    lines = deck.splitlines()
    folder = kit / check.KIT
    assert [line for line in lines if line.startswith(".include ")][:3] == [
        f".include {folder / name}" for name in MODELS["ss"][:3]]
    assert f".include {folder / MODELS['ss'][-1]}" in lines and ".temp 100" in lines
    assert f".include {INV_8}" in lines and "set num_threads=1" in lines

    # the sharpest input transition, 0.01 ns from 20% to 80%, is a 16.7 ps ramp
    assert "vin_0 in_0 0 pwl(0 0 0.1n 0 0.116666667n 1.6)" in lines
    assert "vin_1 in_1 0 pwl(0 1.6 0.1n 1.6 0.116666667n 0)" in lines
    assert "x_0 in_0 0 0 supply_0 supply_0 out_0 widedrive__inv_8" in lines
    assert "c_0 out_0 0 1.035471p" in lines and "c_2 out_2 0 1.08724455p" in lines
    assert "meas tran slew_0 trig v(out_0) val=1.28 fall=1 targ v(out_0) val=0.32 fall=1" in lines
    assert "meas tran slew_1 trig v(out_1) val=0.32 rise=1 targ v(out_1) val=1.28 rise=1" in lines
    assert end == pytest.approx(0.1 + 0.01 / 0.6 + 10 * 1.5)


def test_power_instances_at_the_middle_point(tmp_path):
    kit = fake_kit(tmp_path, "tt")
    specs = check.power_instances(view(), "small.lib")
    assert [(spec["role"], spec["input_rises"], spec["transition_ns"], spec["load_pf"]) for spec in specs] == [
        ("rise_power", False, 0.1224745, 0.0227538), ("fall_power", True, 0.1224745, 0.0227538)]
    instances = [check.Instance(number=number, ports=PORTS, **spec) for number, spec in enumerate(specs)]
    deck, end = check.deck_text(TT, kit, [INV_8], instances, check.Thresholds(0.2, 0.8))
    assert f".include {kit / check.KIT / MODELS['tt'][1]}" in deck.splitlines()
    assert f"meas tran q_1 integ i(vdd_1) from=0.1n to={end:.9g}n" in deck


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(check.CheckError, match="parameters_fet_tt.spice: no such model file"):
        check.model_lines(TT, fake_kit(tmp_path, "ss"))


# configuration and netlists

def test_project_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, cells, verilog = check.read_config(check.CONFIG)
    assert [corner.name for corner in corners] == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    assert corners[1] == dataclasses.replace(SS, lib=Path("views/lib/widedrive__ss_100C_1v60.lib"))
    assert (corners[0].res, corners[2].res, corners[2].vdd) == ("typ", "low", 1.95)
    assert cells == ["widedrive__inv_8", "widedrive__buf_8", "widedrive__clkbuf_16", "widedrive__clkinv_16",
                     "widedrive__inv_4", "widedrive__inv_16", "widedrive__inv_24"]
    assert verilog == "views/verilog/{cell}.v"


def configuration(tmp_path, lib):
    path = tmp_path / "widedrive.toml"
    path.write_text(f'include = "{ROOT / "signoff" / "widedrive.limits.toml"}"\n'
                    f'[library]\ncells = ["{CELL}"]\nverilog = "{CASES}/{{cell}}.v"\n'
                    + "".join(f'[[corner]]\nname = "{name}"\nlib = ["{lib}"]\n'
                              for name in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")))
    return path


def test_corner_without_liberty_fails(tmp_path):
    path = configuration(tmp_path, "x")
    path.write_text(path.read_text().replace('lib = ["x"]\n', "", 1))
    with pytest.raises(check.CheckError, match="corner tt_025C_1v80 has no lib"):
        check.read_config(path)


def test_run_without_liberty_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    config = configuration(tmp_path, tmp_path / "absent.lib")
    assert check.main(["--config", str(config), "--runs", str(tmp_path / "runs")]) == 2
    assert "garbled or missing Liberty" in capsys.readouterr().err


def test_ports_of_the_extracted_netlist():
    ports = check.subckt_ports(INV_8, CELL)
    assert ports == list(PORTS)
    check.check_ports(ports, view(), INV_8)
    with pytest.raises(check.CheckError, match="are not A, X"):
        check.check_ports(ports, dataclasses.replace(view(), output="X"), INV_8)
    with pytest.raises(check.CheckError, match="is not widedrive__buf_8"):
        check.subckt_ports(INV_8, "widedrive__buf_8")
