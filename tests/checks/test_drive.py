"""Tests of the drive bench (benches/drive) on hand-written ngspice outputs, Liberty and tables; no ngspice runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "drive"
CASES = ROOT / "tests" / "cases" / "drive"
SMALL_LIBERTY = CASES / "small.lib"
sys.path.insert(0, str(BENCH))

import crosscheck  # noqa: E402
import drive  # noqa: E402
import report  # noqa: E402

TWO_LOADS = [0.0005, 0.00178511]
INV = drive.Pair("widedrive__inv_8", "sky130_fd_sc_hd__inv_8", "A", "Y", True)


def read(name, loads=TWO_LOADS):
    return drive.read_measurements((CASES / name).read_text(), "widedrive__inv_8", "extracted", loads)


def stimulus(**changes):
    values = dict(
        models=Path("/unused/sky130.lib.spice"), vdd=1.8, temperature=25.0, transition_ns=0.06, ramp_ns=0.1,
        lead_ns=1.0, window_ns=16.0, slew_low=0.2, slew_high=0.8, loads_pf=list(TWO_LOADS))
    values.update(changes)
    return drive.Stimulus(**values)


# ngspice output

def test_two_loads_are_read():
    values = read("two_loads.out")
    assert len(values) == 2
    assert all(len(load) == len(drive.QUANTITIES) * len(drive.EDGES) for load in values)
    assert values[0]["delay_inrise"] == pytest.approx(1.774468e-11)
    assert values[1]["delay_infall"] == pytest.approx(4.377639e-11)
    assert values[1]["qdd_infall"] == pytest.approx(-3.30660e-14)
    assert values[0]["qramp_inrise"] == pytest.approx(-3.37130e-14)
    assert values[0]["yend_infall"] == pytest.approx(1.8)


@pytest.mark.parametrize("case, name, load, says", [
    ("missing.out", "qdd_infall_1", "0.00178511 pF", "printed no value"),
    ("failed.out", "slew_infall_1", "0.00178511 pF", "as failed"),
    ("garbled.out", "yend_infall_0", "0.0005 pF", "garbled"),
])
def test_faulty_output_stops_naming_cell_netlist_and_load(case, name, load, says):
    assert (CASES / case).read_text().startswith("* deliberate test case")
    with pytest.raises(drive.BenchError) as error:
        read(case)
    message = str(error.value)
    assert message.startswith(f"widedrive__inv_8, extracted netlist, load {load}: ")
    assert name in message and says in message


@pytest.mark.parametrize("line", [
    "delay_inrise_1      =  nan targ=  1.123280e-09 trig=  1.102062e-09",
    "delay_inrise_1      =",
    "delay_inrise_1      =  2.121883e-11 targ=  1.123280e-09 trig=",
    "delay_inrise_1      =  2.121883e-11 extra",
    "delay_inrise_1 2.121883e-11",
])
def test_garbled_variants_stop(line):
    text = re.sub(r"(?m)^delay_inrise_1 .*$", line, (CASES / "two_loads.out").read_text())
    says = r"schematic netlist, load 0.00178511 pF: garbled value of measurement delay_inrise_1"
    with pytest.raises(drive.BenchError, match=says):
        drive.read_measurements(text, "widedrive__inv_8", "schematic", TWO_LOADS)


@pytest.mark.parametrize("fault, says", [
    ("", "ngspice printed no value for measurement qramp_infall_0"),
    ("qramp_infall_0      =  3.34079e-14 from=  1.70000e-08 to=", "garbled value of measurement qramp_infall_0"),
    ("qramp_infall_0      =  3.34#79e-14 from=  1.70000e-08 to=  1.72041e-08", "garbled value"),
])
def test_faulty_ramp_charge_stops(fault, says):
    text = re.sub(r"(?m)^qramp_infall_0 .*$", fault, (CASES / "two_loads.out").read_text())
    with pytest.raises(drive.BenchError, match=rf"extracted netlist, load 0.0005 pF: {says}"):
        drive.read_measurements(text, "widedrive__inv_8", "extracted", TWO_LOADS)


def test_repeated_unknown_and_error_lines_stop():
    text = (CASES / "two_loads.out").read_text()
    with pytest.raises(drive.BenchError, match="load 0.0005 pF: measurement idd_inrise_0 is printed twice"):
        drive.read_measurements(text + "idd_inrise_0 = -1.6e-09\n", "widedrive__inv_8", "extracted", TWO_LOADS)
    with pytest.raises(drive.BenchError, match="delay_inrise_2 that the deck does not make"):
        drive.read_measurements(text + "delay_inrise_2 = 2e-11\n", "widedrive__inv_8", "extracted", TWO_LOADS)
    with pytest.raises(drive.BenchError, match="widedrive__inv_8, extracted netlist: ngspice error"):
        drive.read_measurements(text + "Error: no such vector out9\n", "widedrive__inv_8", "extracted", TWO_LOADS)


def test_three_loads_expected_from_two_load_output_stop():
    with pytest.raises(drive.BenchError, match="load 0.01 pF: ngspice printed no value for measurement delay_inrise_2"):
        read("two_loads.out", TWO_LOADS + [0.01])


# figures of one instance

def test_inverting_edges_and_energy():
    values = read("two_loads.out")[1]
    figures = drive.instance_figures(values, TWO_LOADS[1], stimulus(), True, "inv")
    vdd, window = 1.8, 16e-9
    assert figures["tphl_ps"] == pytest.approx(19.87536)
    assert figures["tplh_ps"] == pytest.approx(43.77639)
    assert figures["fall_ps"] == pytest.approx(22.46116)
    assert figures["rise_ps"] == pytest.approx(32.02602)
    assert figures["cin_rise_ff"] == pytest.approx(3.40168e-14 / vdd * 1e15)
    assert figures["cin_fall_ff"] == pytest.approx(3.40041e-14 / vdd * 1e15)
    assert figures["cin_ramp_rise_ff"] == pytest.approx(3.37169e-14 / vdd * 1e15)
    assert figures["cin_ramp_fall_ff"] == pytest.approx(3.33933e-14 / vdd * 1e15)
    fall = -vdd * 7.54706e-15 - vdd * 1.692837e-09 * window
    rise = vdd * 3.30660e-14 - vdd * 2.785542e-11 * window - TWO_LOADS[1] * 1e-12 * vdd ** 2
    assert figures["energy_fall_fj"] == pytest.approx(fall * 1e15)
    assert figures["energy_rise_fj"] == pytest.approx(rise * 1e15)


def test_non_inverting_takes_the_rise_on_the_rising_input():
    values = {f"{quantity}_{edge}": 1e-11 for quantity in drive.QUANTITIES for edge in drive.EDGES}
    values.update(delay_inrise=3e-11, delay_infall=2e-11, yend_inrise=1.8, yend_infall=0.0,
                  qramp_inrise=-1e-14, qramp_infall=1e-14)
    figures = drive.instance_figures(values, 0.01, stimulus(), False, "buf")
    assert figures["tplh_ps"] == pytest.approx(30.0)
    assert figures["tphl_ps"] == pytest.approx(20.0)


@pytest.mark.parametrize("edge, value", [("inrise", 1e-15), ("infall", -1e-15), ("infall", 0.0)])
def test_ramp_charge_of_the_wrong_sign_stops(edge, value):
    values = dict(read("two_loads.out")[0], **{f"qramp_{edge}": value})
    with pytest.raises(drive.BenchError, match=f"inv: the input takes a charge of .* over its {edge[2:]} ramp"):
        drive.instance_figures(values, TWO_LOADS[0], stimulus(), True, "inv")


def test_unsettled_output_and_delay_out_of_window_stop():
    values = read("two_loads.out")[0]
    with pytest.raises(drive.BenchError, match="not settled to 0 V at the end of the fall window"):
        drive.instance_figures(dict(values, yend_inrise=0.01), TWO_LOADS[0], stimulus(), True, "inv")
    with pytest.raises(drive.BenchError, match="the rise delay .* outside its"):
        drive.instance_figures(dict(values, delay_infall=20e-9), TWO_LOADS[0], stimulus(), True, "inv")


# ours against the kit's, and the wiring cost

def delays(load, tplh, tphl, cell="widedrive__inv_8"):
    return {"cell": cell, "load_pf": load, "tplh_ps": tplh, "tphl_ps": tphl}


def test_wiring_cost_in_ps_and_in_percent_of_the_schematic():
    extracted, schematic = delays(0.08, 130.0, 88.0), delays(0.08, 100.0, 80.0)
    assert report.wiring_cost(extracted, schematic, "tplh_ps") == (pytest.approx(30.0), pytest.approx(0.30))
    assert report.wiring_cost(extracted, schematic, "tphl_ps") == (pytest.approx(8.0), pytest.approx(0.10))


def test_wiring_cost_needs_matching_loads_and_a_schematic_delay():
    with pytest.raises(report.TableError, match="against schematic"):
        report.wiring_cost(delays(0.01, 1, 1), delays(0.02, 1, 1), "tplh_ps")
    with pytest.raises(report.TableError, match="schematic tphl_ps of widedrive__inv_8 at 0.01 pF is not positive"):
        report.wiring_cost(delays(0.01, 1, 1), delays(0.01, 1, 0), "tphl_ps")


def pair_table(ours_delays, kit_delays):
    rows = []
    for side, cell, figures in (("ours", INV.cell, ours_delays), ("kit", INV.kit, kit_delays)):
        for kind in ("extracted", "schematic"):
            for load, extracted, schematic in figures:
                values = extracted if kind == "extracted" else schematic
                rows.append(delays(load, *values, cell=cell) | {"pair": INV.cell, "side": side, "netlist": kind})
    return report.Table("tester", "run", rows)


def test_points_compare_the_extracted_delays_edge_by_edge():
    table = pair_table(
        [(0.01, (13.0, 10.0), (10.0, 10.0)), (0.1, (104.0, 110.001), (100.0, 100.0))],
        [(0.01, (12.0, 10.0), (9.0, 8.0)), (0.1, (115.0, 110.0), (100.0, 100.0))])
    found = report.points(table, INV.cell)
    assert [(point.load_pf, point.edge) for point in found] == [(0.01, "rise"), (0.01, "fall"), (0.1, "rise"),
                                                                (0.1, "fall")]
    assert [point.slower for point in found] == [True, False, False, True]
    assert found[0].difference_ps == pytest.approx(1.0) and found[0].difference == pytest.approx(1 / 12)
    assert (found[0].cell, found[0].kit_cell) == (INV.cell, INV.kit)
    assert report.worst(found) is found[0]

    text, count = report.comparison_table(table, INV.cell)
    assert "| 0.01 | rise (tplh) | 13.0 | 12.0 | +1.0 | no | +3.0 ps, +30.0% | +3.0 ps, +33.3% |" in text
    assert "|  | fall (tphl) | 10.0 | 10.0 | +0.0 | yes | +0.0 ps, +0.0% | +2.0 ps, +25.0% |" in text
    assert "|  | fall (tphl) | 110.0 | 110.0 | +0.001 | no | +10.0 ps, +10.0% | +10.0 ps, +10.0% |" in text
    assert count == "Ours is slower at 2 of 4 points."


def test_points_need_the_same_loads():
    table = pair_table([(0.01, (13.0, 10.0), (10.0, 10.0))], [(0.02, (12.0, 10.0), (10.0, 10.0))])
    with pytest.raises(report.TableError, match="our loads and the kit's differ"):
        report.points(table, INV.cell)


def scaled_table(ours_loads, kit_loads, scale):
    rows = []
    for side, cell, loads in (("ours", "widedrive__inv_24", ours_loads), ("kit", "sky130_fd_sc_hd__inv_16", kit_loads)):
        for kind in ("extracted", "schematic"):
            for load in loads:
                rows.append(delays(load, 20.0, 30.0, cell=cell) | {"pair": "widedrive__inv_24", "side": side,
                                                                    "netlist": kind})
    return report.Table("tester", "run", rows, scales={"widedrive__inv_24": scale})


def test_a_d24_cell_is_compared_at_its_scaled_load():
    table = scaled_table([0.0015, 0.15], [0.001, 0.1], 1.5)
    found = report.points(table, "widedrive__inv_24")
    assert [point.loads_text for point in found] == ["0.0015 (kit 0.001)"] * 2 + ["0.15 (kit 0.1)"] * 2
    assert [point.load_text for point in found[::2]] == ["0.0015", "0.15"]
    assert all(not point.slower for point in found)
    text, count = report.comparison_table(table, "widedrive__inv_24")
    assert "| 0.0015 (kit 0.001) | rise (tplh) |" in text


@pytest.mark.parametrize("ours, scale", [
    ([0.001, 0.1], 1.5),                      # run at the kit's loads
    ([0.0015, 0.15], 1.0),                    # scaled where the list gives none
    ([0.0015, 0.15 * (1 + 2e-6)], 1.5),       # just past the tolerance at the last load
])
def test_loads_off_the_scale_are_refused(ours, scale):
    with pytest.raises(report.TableError, match="our loads and the kit's differ"):
        report.points(scaled_table(ours, [0.001, 0.1], scale), "widedrive__inv_24")


def test_loads_within_the_tolerance_are_taken():
    found = report.points(scaled_table([0.0015, 0.15 * (1 + 5e-7)], [0.001, 0.1], 1.5), "widedrive__inv_24")
    assert len(found) == 4


def test_the_stimulus_of_our_side_carries_the_scale():
    tables = drive.KitTables("sky130_fd_sc_hd__inv_16", [0.01, 0.1, 1.5], [0.001, 0.1], 0.5, 0.2, 0.8, 1.8, 25.0)
    pair = drive.Pair("widedrive__inv_24", "sky130_fd_sc_hd__inv_16", "A", "Y", True, 1.5)
    stimuli = drive.pair_stimuli(pair, tables, Path("/unused/models"))
    assert stimuli["ours"].loads_pf == pytest.approx([0.0015, 0.15])
    assert stimuli["kit"].loads_pf == pytest.approx([0.001, 0.1])
    assert stimuli["ours"].window_ns == stimuli["kit"].window_ns


def test_a_kit_cell_may_stand_beside_two_of_ours(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(PAIR_TEXT + "inverting = true\n"
                    + PAIR_TEXT.replace("\"a\"", "\"c\"") + "inverting = true\nload_scale = 1.5\n")
    pairs = drive.read_cell_list(path)
    assert [(pair.cell, pair.kit, pair.load_scale) for pair in pairs] == [("a", "b", 1.0), ("c", "b", 1.5)]
    assert drive.load_scales(pairs) == {"c": 1.5}
    assert drive.kit_config_text(pairs, "cells.toml").count("[[cell]]") == 1


def test_signed_figures_show_a_small_difference():
    assert [report.signed(value) for value in (1.25, -8.46, 0.0, 0.001, -0.04, 2e-7)] == [
        "+1.2", "-8.5", "+0.0", "+0.001", "-0.04", "+2e-07"]


# cell list

def test_cell_list_of_the_project():
    pairs = drive.read_cell_list()
    assert pairs[0] == INV


def test_missing_cell_list(tmp_path):
    with pytest.raises(drive.BenchError, match=r"nothing\.toml: cannot read the cell list"):
        drive.read_cell_list(tmp_path / "nothing.toml")


PAIR_TEXT = "[[pair]]\ncell = \"a\"\nkit = \"b\"\ninput = \"A\"\noutput = \"Y\"\n"


@pytest.mark.parametrize("text, says", [
    ("[[pair]\ncell = 1\n", "unreadable cell list"),
    ("", "no \\[\\[pair\\]\\] entry"),
    (PAIR_TEXT, "pair 1: missing key inverting"),
    (PAIR_TEXT + "inverting = \"yes\"\n", "inverting must be a boolean"),
    (PAIR_TEXT + "inverting = true\ncorner = \"tt\"\n", "unknown key corner"),
    (PAIR_TEXT.replace("\"a\"", "\"\""), "cell must be a non-empty string"),
    ("title = \"x\"\n", "unknown key title"),
    (PAIR_TEXT + "inverting = true\nload_scale = 0.99\n", "load_scale must be a number of at least 1"),
    (PAIR_TEXT + "inverting = true\nload_scale = \"1.5\"\n", "load_scale must be a number"),
    (PAIR_TEXT + "inverting = true\nload_scale = true\n", "load_scale must be a number"),
    (PAIR_TEXT + "inverting = true\n" + PAIR_TEXT.replace("\"b\"", "\"c\"") + "inverting = true\n",
     "cell a is listed twice"),
    (PAIR_TEXT + "inverting = true\n" + PAIR_TEXT.replace("\"a\"", "\"c\"").replace("\"b\"", "\"a\"")
     + "inverting = true\n", "cell a is listed twice"),
])
def test_unreadable_cell_list(tmp_path, text, says):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(drive.BenchError, match=says):
        drive.read_cell_list(path)


def test_cell_list_not_utf8(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_bytes(b"\xff\xfe[[pair]]\n")
    with pytest.raises(drive.BenchError, match="cannot read the cell list"):
        drive.read_cell_list(path)


def test_command_line_stops_on_a_missing_cell_list(tmp_path):
    completed = subprocess.run(
        [sys.executable, str(BENCH / "drive.py"), "extract", "--cells", str(tmp_path / "nothing.toml")],
        capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert "cannot read the cell list" in completed.stderr and "nothing.toml" in completed.stderr


# Liberty

def test_small_liberty():
    tables = drive.kit_tables(SMALL_LIBERTY, "test_inv_1")
    assert tables.transitions_ns == [0.02, 0.2, 1.5]
    assert tables.transition_ns == 0.2
    assert tables.loads_pf == [0.0005, 0.005, 0.05]
    assert tables.slowest_ns == 0.42
    assert (tables.slew_low, tables.slew_high, tables.vdd, tables.temperature) == (0.2, 0.8, 1.8, 25.0)
    settings = drive.stimulus_for(tables, Path("models"))
    assert settings.ramp_ns == pytest.approx(0.2 / 0.6)
    assert settings.window_ns == 5.0
    assert settings.window("infall") == (6.0, 11.0)


def test_kit_liberty_gives_inv_8_its_middle_transition_and_seven_loads():
    tables = drive.kit_tables(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / drive.KIT / drive.LIBERTY, INV.kit)
    assert tables.transition_ns == pytest.approx(0.122474)
    loads = [0.0005, 0.0017851, 0.0063732, 0.0227538, 0.081236, 0.29003, 1.03547]
    assert tables.loads_pf == pytest.approx(loads, rel=1e-5)
    assert tables.slowest_ns == pytest.approx(1.4821471)


def test_cell_absent_from_liberty():
    with pytest.raises(drive.BenchError, match=r"cell nokit__inv_8 is not in the Liberty .*small\.lib"):
        drive.kit_tables(SMALL_LIBERTY, "nokit__inv_8")


def test_missing_liberty(tmp_path):
    with pytest.raises(drive.BenchError, match=r"nothing\.lib: cannot read the Liberty"):
        drive.kit_tables(tmp_path / "nothing.lib", "test_inv_1")


def test_unreadable_liberty(tmp_path):
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"library (\xff\xfe) {\n")
    with pytest.raises(drive.BenchError, match="cannot read the Liberty"):
        drive.kit_tables(binary, "test_inv_1")
    with pytest.raises(drive.BenchError, match="cannot read the Liberty"):
        drive.kit_tables(tmp_path, "test_inv_1")
    no_cells = tmp_path / "empty.lib"
    no_cells.write_text("library (empty) {\n}\n")
    with pytest.raises(drive.BenchError, match="no cell groups"):
        drive.kit_tables(no_cells, "test_inv_1")


def test_liberty_without_a_middle_transition():
    with pytest.raises(drive.BenchError, match="2 points and so no middle point"):
        drive.kit_tables(SMALL_LIBERTY, "test_inv_even")


# bench deck

def test_bench_deck_has_one_instance_and_every_measurement_per_load():
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    deck = drive.bench_deck("widedrive__inv_8", "extracted", ports, INV, stimulus())
    assert deck.startswith("* written by benches/drive/drive.py simulate")
    for index in range(len(TWO_LOADS)):
        assert f"x{index} in{index} 0 0 supply{index} supply{index} out{index} widedrive__inv_8" in deck
        assert len(re.findall(rf"(?m)^vin{index} ", deck)) == 1
        assert len(re.findall(rf"(?m)^vdd{index} ", deck)) == 1
    names = re.findall(r"(?m)^meas tran (\S+)", deck)
    assert len(names) == len(set(names)) == len(TWO_LOADS) * len(drive.QUANTITIES) * len(drive.EDGES)
    assert "targ v(out0) val=0.9 fall=1 td=1.000000n" in deck
    assert "targ v(out0) val=0.9 rise=1 td=17.000000n" in deck
    assert "meas tran qramp_inrise_1 integ i(vin1) from=1.000000n to=1.100000n" in deck
    assert "meas tran qramp_infall_0 integ i(vin0) from=17.000000n to=17.100000n" in deck


def test_non_inverting_deck_flips_the_output_edges():
    buffer = drive.Pair("widedrive__buf_8", "sky130_fd_sc_hd__buf_8", "A", "X", False)
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    deck = drive.bench_deck("widedrive__buf_8", "schematic", ports, buffer, stimulus())
    assert "targ v(out0) val=0.9 rise=1 td=1.000000n" in deck
    assert "targ v(out0) val=0.9 fall=1 td=17.000000n" in deck


def test_unknown_port_stops():
    with pytest.raises(drive.BenchError, match="port KAPWR is neither pin A, pin Y nor a supply"):
        drive.port_nodes(["A", "KAPWR", "VGND", "Y"], INV, "in0", "out0", "supply0", "cell")
    with pytest.raises(drive.BenchError, match="no port Y"):
        drive.port_nodes(["A", "VGND", "VPWR"], INV, "in0", "out0", "supply0", "cell")


# cross-check arithmetic

def synthetic_waves(load_pf):
    time = np.linspace(0, 33e-9, 330001)

    def ramp(points):
        return np.interp(time, [at * 1e-9 for at, level in points], [level for at, level in points])

    def pulse(start, stop, charge):
        return np.where((time >= start * 1e-9) & (time < stop * 1e-9), charge / ((stop - start) * 1e-9), 0.0)

    vdd = 1.8
    vin = ramp([(0, 0), (1, 0), (1.1, vdd), (17, vdd), (17.1, 0), (33, 0)])
    vout = ramp([(0, vdd), (1.05, vdd), (1.25, 0), (17.2, 0), (17.5, vdd), (33, vdd)])
    input_current = pulse(1, 1.1, -20e-15 * vdd) + pulse(17, 17.1, 20e-15 * vdd)
    charging = load_pf * 1e-12 * vdd + 50e-15 / vdd
    supply_current = -1e-9 + pulse(1.05, 1.25, 10e-15 / vdd) + pulse(17.2, 17.5, -charging)
    return {"time": time, "v(a)": vin, "v(y)": vout, "i(vin)": input_current, "i(vsupply)": supply_current}


def test_crosscheck_imports_nothing_of_the_bench():
    command = "import sys, crosscheck; sys.exit('drive' in sys.modules)"
    completed = subprocess.run([sys.executable, "-c", command], cwd=BENCH, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr


def test_crosscheck_measures_synthetic_waves():
    figures = crosscheck.measure(synthetic_waves(0.1), stimulus(), 0.1)
    assert figures["tphl_ps"] == pytest.approx(100.0, rel=1e-3)
    assert figures["tplh_ps"] == pytest.approx(300.0, rel=1e-3)
    assert figures["fall_ps"] == pytest.approx(120.0, rel=1e-3)
    assert figures["rise_ps"] == pytest.approx(180.0, rel=1e-3)
    assert figures["cin_rise_ff"] == pytest.approx(20.0, rel=2e-3)
    assert figures["cin_fall_ff"] == pytest.approx(20.0, rel=2e-3)
    assert figures["energy_rise_fj"] == pytest.approx(50.0, rel=2e-3)
    assert figures["energy_fall_fj"] == pytest.approx(-10.0, rel=2e-3)


def test_crosscheck_catches_swapped_edges_and_a_factor_two():
    waves = crosscheck.measure(synthetic_waves(0.1), stimulus(), 0.1)
    assert all(row["agrees"] for row in crosscheck.compare(dict(waves), waves))
    swapped = dict(waves, tplh_ps=waves["tphl_ps"], tphl_ps=waves["tplh_ps"])
    assert {row["figure"] for row in crosscheck.compare(swapped, waves) if not row["agrees"]} == {"tplh_ps", "tphl_ps"}
    doubled = dict(waves, cin_rise_ff=2 * waves["cin_rise_ff"])
    assert [row["figure"] for row in crosscheck.compare(doubled, waves) if not row["agrees"]] == ["cin_rise_ff"]
    nudged = dict(waves, rise_ps=1.03 * waves["rise_ps"], energy_fall_fj=1.04 * waves["energy_fall_fj"])
    assert [row["figure"] for row in crosscheck.compare(nudged, waves) if not row["agrees"]] == ["rise_ps"]


def test_crosscheck_waves_file_is_read_strictly(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(y) i(vin)\n0 0 0 0\n")
    with pytest.raises(drive.BenchError, match="the header is not"):
        crosscheck.read_waves(path)
    path.write_text(" " + " ".join(crosscheck.COLUMNS) + "\n" + "0 0 1.8 0 x\n" * 200)
    with pytest.raises(drive.BenchError, match="unreadable waveform line"):
        crosscheck.read_waves(path)


# tables and report

def figure_rows(pair, ours, kit, scale=1.0):
    """Extracted delays 1.2 times the schematic's; scale slows the extracted tplh further."""
    rows = []
    for side, cell, area in (("ours", ours, 17.5168), ("kit", kit, 11.2608)):
        for netlist, slower in (("extracted", 1.2 * scale), ("schematic", 1.0)):
            for load in (0.01, 0.1):
                base = 100 * load / 0.1 + 20
                rows.append({
                    "pair": pair, "side": side, "cell": cell, "netlist": netlist, "transition_ps": 122.474,
                    "load_pf": load, "area_um2": area, "tplh_ps": slower * base, "tphl_ps": base * 0.6,
                    "rise_ps": base, "fall_ps": base * 0.5, "cin_rise_ff": 18.9, "cin_fall_ff": 18.8,
                    "energy_rise_fj": 53.0, "energy_fall_fj": -11.7})
    return rows


def crosscheck_result():
    rows = [{"figure": figure, "bench": 1.0, "waveform": 1.0, "difference": 0.0, "tolerance": tolerance, "agrees": True}
            for figure, tolerance in crosscheck.TOLERANCES.items()]
    return {"cell": INV.cell, "netlist": "extracted", "load_pf": 0.081236, "rows": rows}


CONDITIONS = {"corner": "tt", "vdd": 1.8, "temperature": 25.0, "slew_low": 0.2, "slew_high": 0.8, "windows": "16 ns"}


def test_table_round_trip_and_strictness(tmp_path):
    path = tmp_path / "drive.tsv"
    run = "commit abc1234, 2026-12-20 10:00 UTC, ngspice-45, 8 cores"
    table = report.Table("tester", run, figure_rows(INV.cell, INV.cell, INV.kit))
    report.write_table(path, table)
    assert path.read_text().startswith("# written by tester; run: commit abc1234")
    again = report.read_table(path)
    assert again.run == table.run
    assert again.rows == [row | {field: pytest.approx(row[field], rel=1e-6) for field in report.NUMBER_FIELDS}
                          for row in table.rows]

    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].replace("\t", "\t\t", 1)] + lines[4:]) + "\n")
    with pytest.raises(report.TableError, match=r"drive\.tsv:4: 16 fields"):
        report.read_table(path)
    path.write_text("\n".join(lines[:3] + [lines[3].replace("122.474", "fast")] + lines[4:]) + "\n")
    with pytest.raises(report.TableError, match="'fast' is not a number"):
        report.read_table(path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(report.TableError, match=r"drive\.tsv:9: pair widedrive__inv_8, kit schematic netlist is not "
                                                r"at the loads 0\.01 0\.1 pF; it lacks the load 0\.1 pF"):
        report.read_table(path)
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace(INV.kit, "sky130_fd_sc_hd__inv_4")]) + "\n")
    says = r"drive\.tsv:10: pair widedrive__inv_8 has cells sky130_fd_sc_hd__inv_8 and sky130_fd_sc_hd__inv_4 on side kit"
    with pytest.raises(report.TableError, match=says):
        report.read_table(path)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(report.TableError, match="does not name its writer and run"):
        report.read_table(path)


def test_report_names_the_run_and_renders_before_the_repair():
    current = report.Table("tester", "commit bbbbbbb, 2026-12-21 10:00 UTC, ngspice-45, 8 cores",
                           figure_rows(INV.cell, INV.cell, INV.kit))
    before = report.Table("tester", "commit aaaaaaa, 2026-12-20 10:00 UTC, ngspice-45, 8 cores",
                          figure_rows(INV.cell, INV.cell, INV.kit, scale=1.1))
    text = report.markdown(current, crosscheck_result(), before, "writer", CONDITIONS)
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Written by writer") and "commit bbbbbbb" in lines[0]
    assert "This run: commit bbbbbbb, 2026-12-21 10:00 UTC, ngspice-45, 8 cores." in lines[:5]
    assert "## Before the repair" in lines
    after_part, before_part = text.split("## Before the repair")
    assert "commit aaaaaaa" in before_part
    assert "| 0.01 | ours | 36.0 / 30.0 |" in after_part
    assert "| 0.01 | ours | 39.6 / 30.0 |" in before_part
    assert ("| widedrive__inv_8 | sky130_fd_sc_hd__inv_8 | 17.52, 11.26 | 0 of 4 | +0.0 ps (+0.0%) "
            "| 0.01 pF, rise |") in after_part
    assert ("| widedrive__inv_8 | sky130_fd_sc_hd__inv_8 | 17.52, 11.26 | 0 of 4 | +0.0 ps (+0.0%) "
            "| 0.01 pF, rise |") in before_part
    assert "| 0.01 | rise (tplh) | 36.0 | 36.0 | +0.0 | yes | +6.0 ps, +20.0% | +6.0 ps, +20.0% |" in after_part
    assert "| 0.01 | rise (tplh) | 39.6 | 39.6 | +0.0 | yes | +9.6 ps, +32.0% | +9.6 ps, +32.0% |" in before_part
    assert "no larger" not in text


def test_report_of_the_same_run_does_not_repeat_it():
    current = report.Table("tester", "commit bbbbbbb, 2026-12-21 10:00 UTC, ngspice-45, 8 cores",
                           figure_rows(INV.cell, INV.cell, INV.kit))
    text = report.markdown(current, crosscheck_result(), current, "writer", CONDITIONS)
    assert "are those of this run, so they are not repeated" in text
    assert text.count("| 0.01 | ours |") == 1
    without = report.markdown(current, crosscheck_result(), None, "writer", CONDITIONS)
    assert "Before the repair" not in without and "before the repair" not in without
