"""Tests of tools/block_report.py on figures saved from one routed run of the register bank (tests/cases/block_report)."""

import copy
import functools
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "block_report.py"
CASES = ROOT / "tests" / "cases" / "block_report"
CELLS = CASES / "listed_cells.txt"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")

SPEC = importlib.util.spec_from_file_location("block_report", TOOL)
block_report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(block_report)
ReportError = block_report.ReportError
liberty = block_report.liberty


def sta_text(corner):
    return (CASES / f"sta_{corner}.txt").read_text()


def replace_line(text, start, new):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(found) == 1, start
    if new is None:
        del lines[found[0]]
    else:
        lines[found[0]] = new
    return "\n".join(lines) + "\n"


class Setup:
    """A flow run folder and block/sta.tcl's figures for both blocks, from the saved cases."""

    def __init__(self, tmp_path):
        self.tmp = tmp_path
        self.run = tmp_path / "run"
        self.results = self.run / "results" / "sky130hd" / "regbank" / "base"
        self.logs = self.run / "logs" / "sky130hd" / "regbank" / "base"
        self.reports = self.run / "reports" / "sky130hd" / "regbank" / "base"
        for folder in (self.results, self.logs, self.reports):
            folder.mkdir(parents=True)
        shutil.copy(CASES / "final_sdc.txt", self.results / "6_final.sdc")
        shutil.copy(CASES / "report_metrics.txt", self.logs / "6_report.json")
        shutil.copy(CASES / "route_metrics.txt", self.logs / "5_2_route.json")
        shutil.copy(CASES / "synth_stat.txt", self.reports / "synth_stat.txt")
        self.work = tmp_path / "work"
        self.work.mkdir()
        for block in ("ours", "kit"):
            for corner in CORNERS:
                self.sta(block, corner).write_text(sta_text(corner))
        self.out = tmp_path / "block.md"
        self.libraries = tmp_path / "lib"
        self.libraries.mkdir()
        for corner in CORNERS:
            shutil.copy(CASES / f"liberty_widedrive__{corner}.txt", self.libraries / f"widedrive__{corner}.lib")
            (self.libraries / f"sky130_fd_sc_hd__{corner}.lib").write_text(kit_library(corner))

    def sta(self, block, corner):
        return self.work / f"{block}_{corner}.txt"

    def edit_sta(self, block, corner, start, new):
        path = self.sta(block, corner)
        path.write_text(replace_line(path.read_text(), start, new))

    def tool(self, *extra, reuse=True, environment=None):
        command = [sys.executable, str(TOOL), "--ours", str(self.run), "--ours-cells", str(CELLS),
                   "--kit", str(self.run), "--kit-cells", str(CELLS), "--commit", "abc1234", "--date", "2026-12-20",
                   "--cores", "8", "--work", str(self.work), "--out", str(self.out),
                   "--kit-lib", str(self.libraries), "--our-lib", str(self.libraries),
                   "--sdc", str(CASES / "constraint_sdc.txt"), *extra]
        if reuse:
            command.append("--reuse")
        return subprocess.run(command, capture_output=True, text=True, timeout=120,
                              env=environment if environment is not None else dict(os.environ))


def kit_library(corner):
    # The saved paths hold our cells only, so the kit's Liberty needs its units and no cell.
    return f'library ("sky130_fd_sc_hd__{corner}") {{\n    time_unit : "1ns";\n    capacitive_load_unit (1, "pf");\n}}\n'


@pytest.fixture
def setup(tmp_path):
    return Setup(tmp_path)


def failed(completed, code=2):
    assert completed.returncode == code, completed.stdout + completed.stderr
    return completed.stdout + completed.stderr


# the parser of block/sta.tcl's figures

def test_saved_figures_parse():
    timing = block_report.parse_sta(sta_text("ss_100C_1v60"), "ss", "ss_100C_1v60")
    assert timing.figures["setup_slack_ns"] == -2.407753
    assert timing.figures["setup_tns_ns"] == -16.362766
    assert timing.figures["hold_slack_ns"] == 1.023641
    assert timing.figures["clock_pins"] == 256
    assert timing.figures["clock_latency_min_ns"] == 0.362664
    assert timing.figures["clock_latency_max_pin"] == "mem[16][7]$_SDFFE_PN0P_/CLK"
    assert timing.figures["clock_skew_ns"] == 0.043717
    assert len(timing.loads) == 44
    leaf = next(load for load in timing.loads if load.instance == "u_clk2_2")
    assert (leaf.cell, leaf.pin, leaf.load, leaf.limit) == ("widedrive__clkinv_16", "Y", 0.253926, 0.889705)


@pytest.mark.parametrize("start, new, message", [
    ("hold_slack_ns", None, "no hold_slack_ns"),
    ("clock_skew_ns", None, "no clock_skew_ns"),
    ("hold_slack_ns", "hold_slack_ns 1.02x3", "hold_slack_ns is '1.02x3'"),
    ("setup_slack_ns", "setup_slack_ns nan", "not a finite figure"),
    ("setup_slack_ns", "setup_slack_ns 1e+30", "not a finite figure"),
    ("clock_pins", "clock_pins 2.5", "clock_pins is '2.5'"),
    ("end", None, "no end line"),
    ("corner", "corner ff_n40C_1v95", "expected ss_100C_1v60"),
    ("clock_skew_ns", "clock_skew_ns 0.05", "does not give the skew"),
    ("instances", "instances 45", "44 load lines for 45 instances"),
    ("load u_we_9 ", "load u_we_9 widedrive__inv_8 Y 0.002296", "expected instance, cell, pin"),
    ("load u_we_9 ", "load u_we_9 widedrive__inv_8 Y 0.0022q6 0.377373", "the load of u_we_9 is '0.0022q6'"),
    ("load u_we_9 ", "load u_we_9 widedrive__inv_8 Y 0.002296 0", "out of range"),
    ("load u_we_9 ", "load u_we_8 widedrive__inv_8 Y 0.002296 0.377373", "u_we_8 is listed twice"),
    ("hold_tns_ns", "hold_tns 0.0", "unparsed line"),
])
def test_missing_or_garbled_figure_fails(start, new, message):
    with pytest.raises(ReportError, match=message.replace("[", r"\[").replace("(", r"\(")):
        block_report.parse_sta(replace_line(sta_text("ss_100C_1v60"), start, new), "ss", "ss_100C_1v60")


def test_line_after_the_end_fails():
    with pytest.raises(ReportError, match="after the end line"):
        block_report.parse_sta(sta_text("tt_025C_1v80") + "instances 44\n", "tt", "tt_025C_1v80")


# the clock path

LEAF = "clock_arc u_clk2_2 "
MIDDLE = "clock_arc u_clk1_1 "


def test_saved_clock_path_parses():
    path = block_report.parse_sta(sta_text("ss_100C_1v60"), "ss", "ss_100C_1v60").clock_path
    assert (path.port, path.edge, path.source_latency) == ("clk", "rise", 0.0)
    assert [(arc.instance, arc.cell, arc.edge) for arc in path.arcs] == [
        ("u_clk0_0", "widedrive__clkbuf_16", "rise"), ("u_clk1_1", "widedrive__clkinv_16", "fall"),
        ("u_clk2_2", "widedrive__clkinv_16", "rise")]
    leaf = path.arcs[-1]
    assert (leaf.input_pin, leaf.output_pin, leaf.transition, leaf.load, leaf.effective, leaf.delay) == (
        "A", "Y", 0.079926, 0.253926, 0.215050, 0.120257)
    assert [(wire.start, wire.end) for wire in path.wires] == [
        ("clk", "u_clk0_0/A"), ("u_clk0_0/X", "u_clk1_1/A"), ("u_clk1_1/Y", "u_clk2_2/A"),
        ("u_clk2_2/Y", "mem[16][7]$_SDFFE_PN0P_/CLK")]
    assert sum(wire.delay for wire in path.wires) == pytest.approx(0.033995, abs=1e-9)


@pytest.mark.parametrize("start, new, message", [
    (MIDDLE, None, "clock path step 4 is a wire where the other kind belongs"),
    ("clock_wire u_clk2_2/Y", None, "the clock path ends at u_clk2_2/Y, not at mem[16][7]$_SDFFE_PN0P_/CLK"),
    ("clock_source", None, "a clock path step before the clock_source line"),
    ("clock_source", "clock_source clk rise 0.000000\nclock_source clk rise 0.000000", "a second clock_source line"),
    ("clock_source", "clock_source clk up 0.000000", "the clock edge is 'up'"),
    (LEAF, "clock_arc u_clk2_2 widedrive__clkinv_16 A Y 0.07992b 0.253926 0.215050 0.120257 rise",
     "the input transition of u_clk2_2 is '0.07992b'"),
    (LEAF, "clock_arc u_clk2_2 widedrive__clkinv_16 A Y 0.079926 0.253926 0.120257 rise",
     "expected instance, cell, from pin, to pin"),
    (LEAF, "clock_arc u_clk2_2 widedrive__clkinv_16 A Y 0.079926 0.253926 0.215050 0.120257 up",
     "the output edge of u_clk2_2 is 'up'"),
    (LEAF, "clock_arc u_clk2_2 widedrive__clkinv_16 A Y 0.079926 0.253926 0.215050 0 rise", "out of range"),
    (LEAF, "clock_arc u_clk2_2 widedrive__clkinv_16 A Y 0.079926 0.507852 0.215050 0.120257 rise",
     "loads u_clk2_2 with 0.507852 pF, above its load line of 0.253926 pF"),
    (LEAF, "clock_arc u_clk2_2 widedrive__clkinv_16 A Y 0.079926 0.253926 0.430100 0.120257 rise",
     "the effective load of u_clk2_2, 0.4301 pF, is above its total load"),
    (MIDDLE, "clock_arc u_clk1_0 widedrive__clkinv_16 A Y 0.076578 0.088147 0.085067 0.097734 fall",
     "the clock arc of u_clk1_0 starts at A, but the path is at u_clk1_1/A"),
    ("clock_wire u_clk0_0/X", "clock_wire u_clk0_0/A u_clk1_1/A 0.001389",
     "the clock wire to u_clk1_1/A starts at u_clk0_0/A, but the path is at u_clk0_0/X"),
    ("clock_wire u_clk0_0/X", "clock_wire u_clk0_0/X u_clk1_1/A -0.001389", "below zero"),
    ("clock_wire u_clk2_2/Y", "clock_wire u_clk2_2/Y mem[16][7]$_SDFFE_PN0P_/CLK 0.029468",
     "adds up to 0.406481 ns, not to the latency of 0.406381 ns"),
])
def test_missing_or_garbled_clock_path_fails(start, new, message):
    text = replace_line(sta_text("ss_100C_1v60"), start, new)
    with pytest.raises(ReportError, match=message.replace("[", r"\[").replace("$", r"\$").replace("(", r"\(")):
        block_report.parse_sta(text, "ss", "ss_100C_1v60")


# the clock arcs against the Liberty tables

@functools.lru_cache(maxsize=None)
def saved_libraries(corner):
    return tuple(block_report.read_libraries([CASES / f"liberty_widedrive__{corner}.txt"], {}))


def saved_path(corner, text=None):
    return block_report.parse_sta(text or sta_text(corner), corner, corner).clock_path


def saved_check(corner, text=None):
    timing = block_report.parse_sta(text or sta_text(corner), corner, corner)
    return block_report.check_latency("ours", corner, timing, saved_libraries(corner), corner)


def small_table(index_2="1, 2", values='"1, 2", "3, 5"'):
    library = liberty.parse(f"""library (small) {{
        cell (small) {{ pin (Y) {{ timing () {{ related_pin : "A";
            cell_rise (t) {{ index_1 ("0.1, 0.2"); index_2 ("{index_2}"); values ({values}); }} }} }} }} }}""")
    group = library.child("cell").child("pin").child("timing").child("cell_rise")
    return liberty.Table(group)


@pytest.mark.parametrize("transition, load, value", [
    (0.1, 1, 1), (0.2, 2, 5), (0.1, 2, 2), (0.15, 1.5, 2.75),
    (0.0, 1, -1), (0.3, 3, 11), (0.15, 0.0, 0.5),
])
def test_interpolation_inside_and_outside_the_grid(transition, load, value):
    assert block_report.interpolate(small_table(), transition, load) == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("value, side", [(0.0005, ["load below the grid"]), (0.0006, []), (1.0354700, []),
                                         (1.0354701, ["load above the grid"])])
def test_side_of_the_grid(value, side):
    points = block_report.liberty.numbers(["0.0006, 0.0017851100, 1.0354700000"], "index")
    assert block_report.grid_side(points, value, "load") == side


def test_table_of_one_load_fails():
    with pytest.raises(ReportError, match="does not rise through two points"):
        block_report.interpolate(small_table("1", '"1", "3"'), 0.15, 1)


@pytest.mark.parametrize("corner", CORNERS)
def test_saved_arcs_match_their_tables(corner):
    check = saved_check(corner)
    assert [arc.table for arc in check.arcs] == ["cell_rise", "cell_fall", "cell_rise"]
    for arc in check.arcs:
        assert abs(arc.difference) < 2e-5, arc.arc.instance
        assert arc.met()
    assert check.timer == pytest.approx(sum(arc.arc.delay for arc in check.arcs), abs=3e-6)


def test_saved_leaf_arc_by_its_table():
    check = saved_check("ss_100C_1v60")
    assert check.arcs[-1].liberty_delay == pytest.approx(0.120257, abs=1e-6)
    assert check.latency == 0.406381 and check.wires == pytest.approx(0.033995, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("fraction, met", [(0.99, True), (1.01, False)])
def test_arc_just_inside_and_just_past_the_tolerance(sign, fraction, met):
    check = saved_check("ss_100C_1v60")
    arc = check.arcs[-1]
    arc.arc.delay = arc.liberty_delay / (1 + sign * fraction * block_report.LATENCY_TOLERANCE)
    assert arc.difference == pytest.approx(sign * fraction * block_report.LATENCY_TOLERANCE, rel=1e-9)
    assert arc.met() is met
    assert block_report.latency_misses([check]) == ([] if met else [(check, arc)])


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_edge_fails_at_every_saved_arc(corner):
    libraries = saved_libraries(corner)
    for arc in saved_path(corner).arcs:
        swapped = copy.copy(arc)
        swapped.edge = "fall" if arc.edge == "rise" else "rise"
        check = block_report.check_arc(libraries, swapped)
        assert check.table == block_report.TABLES[swapped.edge]
        assert not check.met(), arc.instance


@pytest.mark.parametrize("corner", CORNERS)
def test_doubled_load_fails_at_every_saved_arc(corner):
    libraries = saved_libraries(corner)
    for arc in saved_path(corner).arcs:
        doubled = copy.copy(arc)
        doubled.effective *= 2
        assert not block_report.check_arc(libraries, doubled).met(), arc.instance
        # the total load in place of the effective capacitance fails as well
        assert not block_report.within_tolerance(block_report.check_arc(libraries, arc).total_load, arc.delay)


def test_edge_against_the_cells_sense_fails():
    text = replace_line(sta_text("tt_025C_1v80"), MIDDLE,
                        "clock_arc u_clk1_1 widedrive__clkinv_16 A Y 0.058397 0.088457 0.083739 0.062432 rise")
    with pytest.raises(ReportError, match=r"u_clk1_1 \(widedrive__clkinv_16, negative_unate\) gives a rise edge "
                                          "for a rise edge at A"):
        saved_check("tt_025C_1v80", text)


def test_clock_path_ending_on_a_falling_edge_fails():
    # a path of two arcs, the buffer and one inverter, reaching the clock pin on a falling edge
    text = sta_text("tt_025C_1v80")
    for start in (LEAF, "clock_wire u_clk1_1/Y"):
        text = replace_line(text, start, None)
    text = replace_line(text, "clock_wire u_clk2_2/Y", "clock_wire u_clk1_1/Y mem[16][7]$_SDFFE_PN0P_/CLK 0.123757")
    with pytest.raises(ReportError, match="with a fall edge, but the latency is of the rising edge"):
        saved_check("tt_025C_1v80", text)


@pytest.mark.parametrize("first, second, instance", [(0.0002, -0.0001, "u_clk0_0"), (0.0001, -0.0002, "u_clk1_1")])
def test_largest_arc_difference_of_the_table(first, second, instance):
    check = saved_check("tt_025C_1v80")
    for arc, difference in zip(check.arcs, (first, second, 0.0)):
        arc.liberty_delay = arc.arc.delay * (1 + difference)
    row = block_report.latency_rows([check])[2]
    assert row.startswith("| ours | tt_025C_1v80 | 0.294722 | 0.034664 | 0.260058 |")
    assert row.endswith(f"({instance}) |")


def test_cell_in_no_liberty_file_fails(tmp_path):
    kit = tmp_path / "kit.lib"
    kit.write_text(kit_library("tt_025C_1v80"))
    libraries = block_report.read_libraries([kit], {})
    with pytest.raises(ReportError, match="0 Liberty files of .*kit.lib hold widedrive__clkbuf_16, not one"):
        block_report.check_latency("ours", "tt_025C_1v80", block_report.parse_sta(sta_text("tt_025C_1v80"), "tt",
                                   "tt_025C_1v80"), libraries, "tt")


def test_cell_in_two_liberty_files_fails():
    libraries = saved_libraries("tt_025C_1v80") * 2
    with pytest.raises(ReportError, match="2 Liberty files of .* hold widedrive__clkbuf_16, not one"):
        block_report.check_arc(libraries, saved_path("tt_025C_1v80").arcs[0])


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "the units are not 1ns and 1pf"),
    ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "ff")',
     "the units are not 1ns and 1pf"),
    ("cell_fall", "cell_fell", "has 0 groups cell_fall"),
    ('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
     'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";', "is indexed by"),
    ('timing_sense : "negative_unate"', 'timing_sense : "non_unate"', "is non_unate, so the edge of u_clk1_1 cannot"),
    ('related_pin : "A"', 'related_pin : "B"', "has 0 timing groups from A to X"),
])
def test_wrong_or_missing_liberty_fails(tmp_path, old, new, message):
    text = (CASES / "liberty_widedrive__tt_025C_1v80.txt").read_text()
    assert old in text
    path = tmp_path / "widedrive__tt_025C_1v80.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(ReportError, match=message):
        libraries = block_report.read_libraries([path], {})
        block_report.check_latency("ours", "tt_025C_1v80", block_report.parse_sta(sta_text("tt_025C_1v80"), "tt",
                                   "tt_025C_1v80"), libraries, "tt")


# the flow's own figures

def test_flow_figures_parse():
    metrics = block_report.parse_metrics((CASES / "report_metrics.txt").read_text(), "report",
                                         block_report.REPORT_METRICS)
    assert metrics == {"finish__design__instance__count__stdcell": 1722, "finish__design__core__area": 28547.4,
                       "finish__design__instance__utilization": 0.510563}
    route = block_report.parse_metrics((CASES / "route_metrics.txt").read_text(), "route",
                                       block_report.ROUTE_METRICS)
    assert route == {"detailedroute__route__wirelength": 44441}
    counts = block_report.parse_synth_stat((CASES / "synth_stat.txt").read_text(), "synth",
                                           CELLS.read_text().split())
    assert counts == {"widedrive__buf_8": 17, "widedrive__clkbuf_16": 1, "widedrive__clkinv_16": 6,
                      "widedrive__inv_8": 20}


@pytest.mark.parametrize("old, new, message", [
    ('\t"finish__design__core__area": 28547.4,\n', "", "no finish__design__core__area"),
    ('"finish__design__instance__utilization": 0.510563', '"finish__design__instance__utilization": "51%"',
     "is '51%', not a number"),
    ('"finish__design__core__area": 28547.4', '"finish__design__core__area": 0', "not above zero"),
    ('"finish__design__instance__count__stdcell": 1722,',
     '"finish__design__instance__count__stdcell": 1722,\n\t"finish__design__instance__count__stdcell": 1706,',
     "different values"),
    ('"finish__design__core__area": 28547.4,', '"finish__design__core__area": 28547.4', "not JSON"),
])
def test_missing_or_garbled_flow_figure_fails(old, new, message):
    text = (CASES / "report_metrics.txt").read_text()
    assert old in text
    with pytest.raises(ReportError, match=message):
        block_report.parse_metrics(text.replace(old, new), "report", block_report.REPORT_METRICS)


@pytest.mark.parametrize("old, new, message", [
    ("       20  300.288   widedrive__inv_8\n", "", "no count of widedrive__inv_8"),
    ("       20  300.288   widedrive__inv_8", "       2O  300.288   widedrive__inv_8", "count of widedrive__inv_8 is '2O'"),
    ("        1   30.029   widedrive__clkbuf_16", "        1   30.029   widedrive__clkbuf_16\n        1   30.029   widedrive__clkbuf_16",
     "counted twice"),
])
def test_missing_or_garbled_synthesis_count_fails(old, new, message):
    text = (CASES / "synth_stat.txt").read_text()
    assert old in text
    with pytest.raises(ReportError, match=message):
        block_report.parse_synth_stat(text.replace(old, new), "synth", CELLS.read_text().split())


def test_clock_period_of_the_constraints():
    assert block_report.clock_period((CASES / "constraint_sdc.txt").read_text(), "sdc") == 4.0
    assert block_report.clock_period((ROOT / "block" / "constraint.sdc").read_text(), "sdc") == 10.0
    assert block_report.clock_period((CASES / "final_sdc.txt").read_text(), "final") == 4.0
    for text in ("create_clock -name clk [get_ports clk]\n", "set clock_period 4,0\n",
                 "set clock_period 4.0\nset clock_period 5.0\n"):
        with pytest.raises(ReportError):
            block_report.clock_period(text, "sdc")


# worst figures over the corners

def blocks_with(key, values):
    timings = {}
    for corner, value in zip(CORNERS, values):
        timing = block_report.parse_sta(sta_text(corner), corner, corner)
        timing.figures[key] = value
        timings[corner] = timing
    return block_report.Block("ours", {}, {}, timings)


@pytest.mark.parametrize("values, corner", [((-1.0, -0.5, 0.2), "tt_025C_1v80"),
                                            ((-0.5, -1.0, 0.2), "ss_100C_1v60"),
                                            ((0.2, -0.5, -1.0), "ff_n40C_1v95")])
def test_worst_slack_is_the_least_over_the_corners(values, corner):
    for key in ("setup_slack_ns", "hold_slack_ns"):
        assert block_report.worst_over_corners(blocks_with(key, values), key) == (corner, -1.0)


@pytest.mark.parametrize("tt, ss, corner", [(0.30, 0.20, "tt_025C_1v80"), (0.20, 0.30, "ss_100C_1v60")])
def test_worst_load_is_the_greatest_ratio_over_the_corners(tt, ss, corner):
    block = blocks_with("setup_slack_ns", (0.0, 0.0, 0.0))
    for name, ratio in (("tt_025C_1v80", tt), ("ss_100C_1v60", ss)):
        leaf = next(load for load in block.timings[name].loads if load.instance == "u_clk2_0")
        leaf.load = leaf.limit * ratio
    found_corner, load = block_report.worst_load(block)
    assert (found_corner, load.instance) == (corner, "u_clk2_0")
    assert load.ratio == pytest.approx(0.30)


@pytest.mark.parametrize("first, second, instance", [(0.5, 0.4, "u_clk2_0"), (0.4, 0.5, "u_clk2_1")])
def test_worst_load_is_the_greatest_ratio_over_the_instances(first, second, instance):
    block = blocks_with("setup_slack_ns", (0.0, 0.0, 0.0))
    loads = {load.instance: load for load in block.timings["ff_n40C_1v95"].loads}
    loads["u_clk2_0"].load = loads["u_clk2_0"].limit * first
    loads["u_clk2_1"].load = loads["u_clk2_1"].limit * second
    corner, load = block_report.worst_load(block, "widedrive__clkinv_16")
    assert (corner, load.instance) == ("ff_n40C_1v95", instance)


# the whole report

def test_report_from_saved_figures(setup):
    completed = setup.tool()
    assert completed.returncode == 0, completed.stdout + completed.stderr
    text = setup.out.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Written by tools/block_report.py from the flow runs in ")
    assert "commit abc1234 on 2026-12-20, on a machine with 8 cores" in text
    assert "The clock period is 4 ns (block/constraint.sdc)." in text
    assert "one RC corner, and it is used at all three Liberty corners" in text
    assert ("The worst setup slack over the three corners is -2.408 ns at ss_100C_1v60 with our cells "
            "and -2.408 ns at ss_100C_1v60 with the kit's.") in text
    assert "The worst hold slack over the three corners is 0.329 ns at ff_n40C_1v95" in text
    assert "| cells, taps included and fill excluded | 1722 | 1722 |" in lines
    assert "| core area (um^2) | 28547 | 28547 |" in lines
    assert "| utilisation | 51.1% | 51.1% |" in lines
    assert "| routed wirelength (um) | 44441 | 44441 |" in lines
    assert "| setup slack (ns) | 0.093 | -2.408 | 0.948 |" in lines
    assert "| clock skew (ns) | 0.042 | 0.044 | 0.041 |" in lines
    assert ("| widedrive__clkinv_16 | 6 | 0.2641 (u_clk2_2) | 2.941 / 0.890 / 3.828 | "
            "28.5% (u_clk2_2 at ss_100C_1v60) |") in lines
    assert "## Block with our cells" in lines and "## Block with the kit's cells" in lines
    assert "## Misses" not in lines
    assert "The kit has no" not in text


def written_cells(tmp_path, name, *options):
    out = tmp_path / name
    subprocess.run([sys.executable, str(ROOT / "block" / "make_regbank.py"), "--cells", ",".join(block_report.KIT),
                    "--out", str(out), *options], check=True, capture_output=True, cwd=ROOT)
    return block_report.read_cells(out / "cells.txt")


def test_kit_16_stands_in_for_our_24(tmp_path):
    ours = written_cells(tmp_path, "ours", "--lef", str(ROOT / "tests" / "cases" / "regbank" / "plan"))
    kit = written_cells(tmp_path, "kit", "--kit")
    paragraph = block_report.design_paragraph({"platform": "sky130hd", "period": 10.0}, ours, kit)
    assert ("with the kit's cell of the same name in each of those places. The kit has no clkbuf_24, so its "
            "clkbuf_16 takes that place. The kit has no inv_24, so its inv_16 takes that place. The clock period "
            "is 10 ns") in paragraph


@pytest.mark.parametrize("ours, kit, sentences", [
    (["widedrive__inv_24", "widedrive__inv_8"], ["sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__inv_8"],
     ["The kit has no inv_24, so its inv_16 takes that place."]),
    (["widedrive__clkbuf_24", "widedrive__clkbuf_16"], ["sky130_fd_sc_hd__clkbuf_16"],
     ["The kit has no clkbuf_24, so its clkbuf_16 takes that place."]),
    (["widedrive__inv_16", "widedrive__clkbuf_16"], ["sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__clkbuf_16"], []),
    (["widedrive__inv_24"], ["sky130_fd_sc_hd__inv_8"], []),
])
def test_stand_in_only_where_both_blocks_list_it(ours, kit, sentences):
    assert block_report.stand_in_sentences(ours, kit) == sentences


def test_worst_slack_of_the_report_follows_the_corner(setup):
    setup.edit_sta("kit", "tt_025C_1v80", "setup_slack_ns", "setup_slack_ns -3.000000")
    completed = setup.tool()
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert ("-2.408 ns at ss_100C_1v60 with our cells and -3.000 ns at tt_025C_1v80 with the kit's"
            in setup.out.read_text())


def test_latency_section_of_the_report(setup):
    completed = setup.tool()
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert "every clock arc within 0.05% of its Liberty table" in completed.stdout
    lines = setup.out.read_text().splitlines()
    assert "## Clock latency against the Liberty tables" in lines
    assert ("| ours | ss_100C_1v60 | 0.406381 | 0.033995 | 0.372386 | 0.372385 | -0.0005 | "
            "-0.0005% (u_clk1_1) |") in lines
    assert ("| kit's | ff_n40C_1v95 | 0.238107 | 0.034745 | 0.203362 | 0.203363 | +0.0006 | "
            "+0.0004% (u_clk0_0) |") in lines
    sentences = next(line for line in lines if line.startswith("We compare arc by arc"))
    assert "Each arc must be within 0.05% of OpenSTA's delay." in sentences
    assert ("The other edge's table lies at least 1.93% from OpenSTA's delay at every arc (closest at u_clk2_2 "
            "with our cells at ff_n40C_1v95)") in sentences
    assert "Look-ups outside the grid are extrapolated, for u_clk0_0 (input transition below the grid)." in sentences
    assert "## Misses" not in lines


# clock arcs

@pytest.mark.parametrize("block", ["ours", "kit"])
def test_clock_arc_off_its_table_fails(setup, block):
    # the leaf's effective load 1% low, which the table turns into 0.4% less delay
    setup.edit_sta(block, "ss_100C_1v60", LEAF,
                   "clock_arc u_clk2_2 widedrive__clkinv_16 A Y 0.079926 0.253926 0.212900 0.120257 rise")
    output = failed(setup.tool(), 1)
    title = "our cells" if block == "ours" else "the kit's cells"
    assert (f"FAIL, the clock arc of u_clk2_2 (widedrive__clkinv_16, {title}) at ss_100C_1v60 takes 0.120257 ns in "
            "OpenSTA, but cell_rise gives ") in output
    assert output.count("FAIL") == 1
    text = setup.out.read_text()
    assert "## Misses" in text.splitlines()
    assert f"- the clock arc of u_clk2_2 (widedrive__clkinv_16, {title}) at ss_100C_1v60 takes" in text
    assert "beyond 0.05%" in text


def test_missing_clock_arc_stops_the_report(setup):
    setup.edit_sta("kit", "ff_n40C_1v95", MIDDLE, None)
    output = failed(setup.tool())
    assert "kit_ff_n40C_1v95.txt: clock path step 4 is a wire where the other kind belongs; nothing written" in output
    assert not setup.out.exists()


def test_garbled_clock_arc_stops_the_report(setup):
    setup.edit_sta("ours", "tt_025C_1v80", LEAF,
                   "clock_arc u_clk2_2 widedrive__clkinv_16 A Y 0.053117 0.264102 0.214007 0.09O764 rise")
    output = failed(setup.tool())
    assert "the delay of u_clk2_2 is '0.09O764'" in output
    assert not setup.out.exists()


def test_swapped_edge_stops_the_report(setup):
    setup.edit_sta("ours", "ff_n40C_1v95", LEAF,
                   "clock_arc u_clk2_2 widedrive__clkinv_16 A Y 0.040618 0.267942 0.210171 0.075505 fall")
    output = failed(setup.tool())
    assert "gives a fall edge for a fall edge at A" in output
    assert not setup.out.exists()


# max_capacitance

@pytest.mark.parametrize("block", ["ours", "kit"])
def test_load_just_past_max_capacitance_fails(setup, block):
    setup.edit_sta(block, "ss_100C_1v60", "load u_clk2_2 ", "load u_clk2_2 widedrive__clkinv_16 Y 0.889706 0.889705")
    output = failed(setup.tool(), 1)
    title = "our cells" if block == "ours" else "the kit's cells"
    assert (f"FAIL, u_clk2_2 (widedrive__clkinv_16) in the block with {title} drives 0.889706 pF at ss_100C_1v60, "
            "above its max_capacitance of 0.889705 pF") in output
    assert output.count("FAIL") == 1
    text = setup.out.read_text()
    assert "## Misses" in text
    assert "100.0001%" in text


@pytest.mark.parametrize("load", ["0.889704", "0.889705"])
def test_load_just_inside_max_capacitance_passes(setup, load):
    setup.edit_sta("ours", "ss_100C_1v60", "load u_clk2_2 ", f"load u_clk2_2 widedrive__clkinv_16 Y {load} 0.889705")
    completed = setup.tool()
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert "## Misses" not in setup.out.read_text()


# what stops the report

def test_missing_figure_stops_the_report(setup):
    setup.edit_sta("kit", "ff_n40C_1v95", "hold_slack_ns", None)
    output = failed(setup.tool())
    assert "kit_ff_n40C_1v95.txt: no hold_slack_ns; nothing written" in output
    assert not setup.out.exists()


def test_garbled_figure_stops_the_report(setup):
    setup.edit_sta("ours", "tt_025C_1v80", "load u_we_3 ", "load u_we_3 widedrive__inv_8 Y 0.00-3013 1.262995")
    output = failed(setup.tool())
    assert "the load of u_we_3 is '0.00-3013'" in output
    assert not setup.out.exists()


def test_missing_figures_file_stops_the_report(setup):
    setup.sta("ours", "ss_100C_1v60").unlink()
    output = failed(setup.tool())
    assert "ours_ss_100C_1v60.txt: cannot read the timing figures" in output


def test_missing_flow_figure_stops_the_report(setup):
    path = setup.logs / "5_2_route.json"
    path.write_text(path.read_text().replace('\t"detailedroute__route__wirelength": 44441,\n', ""))
    output = failed(setup.tool())
    assert "no detailedroute__route__wirelength (routed wirelength)" in output


def test_instances_lost_after_synthesis_stop_the_report(setup):
    setup.edit_sta("ours", "tt_025C_1v80", "load u_we_9 ", None)
    setup.edit_sta("ours", "tt_025C_1v80", "instances", "instances 43")
    output = failed(setup.tool())
    assert "19 instances of widedrive__inv_8 in the routed block, but synthesis made 20" in output


def test_unlisted_cell_stops_the_report(setup):
    setup.edit_sta("ours", "tt_025C_1v80", "load u_we_9 ", "load u_we_9 sky130_fd_sc_hd__inv_8 Y 0.002362 1.035471")
    output = failed(setup.tool())
    assert "u_we_9 is a sky130_fd_sc_hd__inv_8, which" in output


def test_other_clock_period_in_the_run_stops_the_report(setup):
    path = setup.results / "6_final.sdc"
    path.write_text(path.read_text().replace("-period 4.0000", "-period 5.0000"))
    output = failed(setup.tool())
    assert "clock period 5 ns, but" in output and "gives 4 ns" in output


# openroad

def fake_openroad(tmp_path, body):
    path = tmp_path / "openroad"
    path.write_text("#!/usr/bin/env python3\nimport os, sys\n" + body)
    path.chmod(0o755)
    return path


def test_failing_openroad_stops_the_report(setup):
    program = fake_openroad(setup.tmp, 'print("Error: sta.tcl, 40 cannot read 6_final.odb")\nsys.exit(1)\n')
    output = failed(setup.tool("--openroad", str(program), reuse=False))
    assert "openroad failed on ours at tt_025C_1v80 (exit 1): Error: sta.tcl, 40 cannot read 6_final.odb" in output
    assert not setup.out.exists()


def test_openroad_without_figures_stops_the_report(setup):
    program = fake_openroad(setup.tmp, "sys.exit(0)\n")
    output = failed(setup.tool("--openroad", str(program), reuse=False))
    assert "openroad wrote no" in output and "ours_tt_025C_1v80.txt for ours at tt_025C_1v80" in output


def test_openroad_gets_the_corner_and_files(setup):
    # the fake copies the saved figures of its corner, so the report is the saved one
    program = fake_openroad(setup.tmp, f"""
import shutil
assert sys.argv[1:3] == ["-no_init", "-exit"] and sys.argv[3].endswith("block/sta.tcl"), sys.argv
corner = os.environ["BLOCK_CORNER"]
libraries = os.environ["BLOCK_LIBERTY"].split()
assert [os.path.basename(path) for path in libraries] == [f"sky130_fd_sc_hd__{{corner}}.lib", f"widedrive__{{corner}}.lib"]
assert os.environ["BLOCK_RESULTS"] == {str(setup.results)!r}
assert os.environ["BLOCK_CELLS"] == {str(CELLS)!r}
shutil.copy(os.path.join({str(CASES)!r}, f"sta_{{corner}}.txt"), os.environ["BLOCK_STA_OUT"])
""")
    for path in setup.work.iterdir():
        path.unlink()
    completed = setup.tool("--openroad", str(program), reuse=False)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert "| setup slack (ns) | 0.093 | -2.408 | 0.948 |" in setup.out.read_text().splitlines()


def test_missing_openroad_stops_the_report(setup):
    output = failed(setup.tool("--openroad", str(setup.tmp / "no_such_openroad"), reuse=False))
    assert "no such program" in output


def test_missing_liberty_stops_the_report(setup):
    (setup.libraries / "sky130_fd_sc_hd__tt_025C_1v80.lib").unlink()
    output = failed(setup.tool(reuse=False))
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib: no Liberty file" in output


def test_sta_script_needs_its_settings(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("BLOCK_")}
    completed = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "block" / "sta.tcl")], cwd=tmp_path,
                               capture_output=True, text=True, timeout=120, env=environment)
    assert completed.returncode != 0
    assert "set BLOCK_RESULTS in the environment" in completed.stdout + completed.stderr


def test_sta_script_fails_without_the_routed_block(tmp_path):
    environment = dict(os.environ, BLOCK_RESULTS=str(tmp_path), BLOCK_CORNER="tt_025C_1v80",
                       BLOCK_LIBERTY=str(tmp_path / "none.lib"), BLOCK_CELLS=str(CELLS),
                       BLOCK_STA_OUT=str(tmp_path / "out.txt"))
    completed = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "block" / "sta.tcl")], cwd=tmp_path,
                               capture_output=True, text=True, timeout=120, env=environment)
    assert completed.returncode != 0
    assert f"cannot read {tmp_path / 'none.lib'}" in completed.stdout + completed.stderr
    assert not (tmp_path / "out.txt").exists()


# the loads of our block alone, without a report

def check_only(setup):
    command = [sys.executable, str(TOOL), "--ours", str(setup.run), "--ours-cells", str(CELLS), "--work", str(setup.work),
               "--out", str(setup.out), "--our-lib", str(setup.libraries), "--kit-lib", str(setup.libraries),
               "--sdc", str(CASES / "constraint_sdc.txt"), "--reuse"]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def test_check_only_passes_and_writes_no_report(setup):
    completed = check_only(setup)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert "ss_100C_1v60: largest load u_clk2_2 (widedrive__clkinv_16) 0.253926 pF against 0.889705 pF" in completed.stdout
    assert not setup.out.exists()


def test_check_only_fails_just_past_max_capacitance(setup):
    setup.edit_sta("ours", "ff_n40C_1v95", "load u_clk2_2 ", "load u_clk2_2 widedrive__clkinv_16 Y 3.828084 3.828083")
    output = failed(check_only(setup), 1)
    assert "FAIL, u_clk2_2 (widedrive__clkinv_16) drives 3.828084 pF at ff_n40C_1v95" in output
    assert not setup.out.exists()


def test_check_only_fails_on_a_missing_figure(setup):
    setup.edit_sta("ours", "tt_025C_1v80", "hold_slack_ns", None)
    output = failed(check_only(setup))
    assert "no hold_slack_ns" in output
