"""Tests of the TSPC bench command (benches/tspc/bench.py) with a stand-in ngspice."""

import json
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "tspc"
sys.path.insert(0, str(ROOT / "benches" / "tspc"))

import bench  # noqa: E402
import rules  # noqa: E402

CELL = "widedrive__clkbuf_16"
CORNER = "tt_025C_1v80"
WHERE = f"{CELL} at {CORNER}"
ARGUMENTS = ["--cell", CELL, "--output", "X", "--bits", "4"]
SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
FMAX_LIMIT_MHZ = 5000.0
RAIL_FF = 3.825

FIGURE_NAMES = [
    "fmax_ideal_mhz", "cs_ff", "rise_ideal_ps", "cs_nodes_ff", "cd_ff", "cd_rail_ff", "f0_mhz", "q", "bound_mv",
    "rseries_ohm_1", "rise_ps_1", "glitch_edge_mv_1",
    "rseries_ohm_2", "rise_ps_2", "glitch_edge_mv_2",
    "rseries_ohm_3", "rise_ps_3", "glitch_edge_mv_3",
    "glitch_edge_mv", "glitch_run_mv", "glitch_run_late_mv", "run_wrong_bits", "glitch_edge_margin_mv", "glitch_run_margin_mv",
    "slope_ratio", "trend_ok", "bench_cpu_s",
]


def clean_setup():
    return {
        "figures": {
            "cs": {"cs_ff": 40.0, "rise_ps": 190.0},
            "ring": {"f0_mhz": 748.0, "q": 16.0},
            "edge_0": {"rise_ps": 200.0, "glitch_mv": 12.0},
            "edge_630": {"rise_ps": 340.0, "glitch_mv": 10.0},
            "edge_1600": {"rise_ps": 640.0, "glitch_mv": 8.0},
            "run": {"glitch_run_mv": 13.0, "glitch_run_late_mv": 9.0},
        },
        "fmax_limit_mhz": FMAX_LIMIT_MHZ,
    }


def searched_fmax(limit):
    """Where the coarse list and five bisections land on a register that shifts up to limit."""
    passed = max(mhz for mhz in rules.COARSE_MHZ if mhz <= limit)
    failed = min(mhz for mhz in rules.COARSE_MHZ if mhz > limit)
    for _ in range(rules.BISECTIONS):
        mhz = rules.bisection_mhz(passed, failed)
        passed, failed = (mhz, failed) if mhz <= limit else (passed, mhz)
    return passed


class Run:
    def __init__(self, tmp_path, capsys):
        self.tmp_path = tmp_path
        self.capsys = capsys
        self.setup = clean_setup()
        self.folder = tmp_path / "spec" / "tspc_x" / "tt"

    def __call__(self, arguments=ARGUMENTS):
        setup_path = self.tmp_path / "fake_ngspice.json"
        setup_path.write_text(json.dumps(self.setup))
        os.environ["FAKE_NGSPICE"] = str(setup_path)
        code = bench.main(arguments)
        output = self.capsys.readouterr()
        figures = [match.groups() for match in re.finditer(r"(?m)^(\w+) = (\S+)$", output.out)]
        return code, figures, output.err


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    binaries = tmp_path / "bin"
    binaries.mkdir()
    (binaries / "ngspice").symlink_to(CASES / "fake_ngspice.py")
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE", "")

    header = tmp_path / "header.spice"
    header.write_text("* corner header of the TSPC bench tests\n.param vdd=1.8\n")
    bench_run = Run(tmp_path, capsys)
    bench_run.folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "buffer.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_run.folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return bench_run


def test_clean_run_prints_every_figure_once(run):
    code, figures, errors = run()
    assert code == 0, errors
    assert [name for name, _ in figures] == FIGURE_NAMES
    values = {name: float(value) for name, value in figures}

    fmax = searched_fmax(FMAX_LIMIT_MHZ)
    assert 4900 < fmax <= FMAX_LIMIT_MHZ
    assert values["fmax_ideal_mhz"] == pytest.approx(fmax)
    assert values["cs_ff"] == 40.0 and values["rise_ideal_ps"] == 190.0
    assert values["cd_ff"] == 2250.0
    assert values["cd_rail_ff"] == pytest.approx(RAIL_FF)
    assert values["bound_mv"] == pytest.approx(1800 * 40 / (2 * 2290), rel=1e-5)
    assert [values[f"rseries_ohm_{index}"] for index in (1, 2, 3)] == [0, 630, 1600]
    assert [values[f"rise_ps_{index}"] for index in (1, 2, 3)] == [200, 340, 640]
    assert values["glitch_edge_mv"] == 12.0
    assert values["run_wrong_bits"] == 0
    assert values["slope_ratio"] == pytest.approx(200 * fmax / 2e6, rel=1e-5)
    assert values["trend_ok"] == 1


def test_clean_run_decouples_with_cd_less_the_cell_rails(run):
    code, _, errors = run()
    assert code == 0, errors
    ring = (run.folder / "ring" / "deck.sp").read_text()
    added = float(re.search(r"^cdecouple vpwr vgnd (\S+)$", ring, re.M).group(1))
    assert added == pytest.approx((2250 - RAIL_FF) * 1e-15)


def test_fmax_search_is_shared_by_the_benches_of_a_corner(run, monkeypatch):
    code, _, errors = run()
    assert code == 0, errors
    shared = run.tmp_path / "spec" / "tspc_fmax_ideal"
    (result,) = shared.glob(f"{CORNER}-{bench.SHORT_BITS}-*.json")
    steps = json.loads(result.read_text())["steps"]
    assert len(steps) == 5 + rules.BISECTIONS

    # the second bench finds the result and runs no register alone
    other = run.tmp_path / "spec" / "tspc_y" / "tt"
    other.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(other))
    run.setup["fmax_limit_mhz"] = 0.0
    code, figures, errors = run()
    assert code == 0, errors
    assert dict(figures)["fmax_ideal_mhz"] == f"{searched_fmax(FMAX_LIMIT_MHZ):.6g}"


@pytest.mark.parametrize("deck, name, where", [
    ("cs", "cs_ff", "Cs"),
    ("ring", "q", "supply ring"),
    ("edge_630", "glitch_mv", "edge at 630 ohm"),
    ("run", "glitch_run_mv", "500 MHz run"),
])
def test_missing_figure_stops_naming_the_deck(run, deck, name, where):
    run.setup["figures"][deck][name] = None
    code, _, errors = run()
    assert code == 1
    assert f"{WHERE}, {where}: ngspice gave no {name}" in errors


def test_garbled_figure_stops(run):
    run.setup["figures"]["cs"]["cs_ff"] = "abc"
    code, figures, errors = run()
    assert code == 1
    assert f"{WHERE}, Cs: cs_ff = abc is not a number" in errors
    assert "cs_ff" not in dict(figures)


def test_ngspice_exiting_non_zero_stops(run):
    run.setup["exit"] = {"edge_1600": 3}
    code, _, errors = run()
    assert code == 1
    assert f"{WHERE}, edge at 1600 ohm: ngspice exited with 3" in errors


def test_ngspice_error_line_stops(run):
    run.setup["lines"] = {"edge_0": ["Error: no such vector t20"]}
    code, _, errors = run()
    assert code == 1
    assert f"{WHERE}, edge at 0 ohm: ngspice error on output line 2: Error: no such vector t20" in errors


def test_missing_waves_of_the_500_mhz_run_stop(run):
    run.setup["no_waves"] = "run"
    code, _, errors = run()
    assert code == 1
    assert f"{WHERE}, 500 MHz run: cannot read" in errors


def test_missing_waves_of_the_fmax_search_stop(run):
    run.setup["no_waves"] = "fmax"
    code, _, errors = run()
    assert code == 1
    assert f"{WHERE}: cannot read" in errors and "fmax.txt" in errors


def test_wrong_bit_in_the_500_mhz_run_names_cycle_and_flip_flop(run):
    run.setup["wrong_bit"] = [7, 3]
    code, figures, errors = run()
    assert code == 1
    assert f"{WHERE}, 500 MHz run: 1 wrong bits, the first at cycle 7, flip-flop 3" in errors
    assert [name for name, _ in figures] == FIGURE_NAMES
    assert dict(figures)["run_wrong_bits"] == "1"


def test_wrong_bit_on_the_first_sample_is_caught(run):
    run.setup["wrong_bit"] = [0, 1]
    code, _, errors = run()
    assert code == 1
    assert "the first at cycle 0, flip-flop 1" in errors


@pytest.mark.parametrize("f0", [690.0, 812.0])
def test_f0_outside_the_window_names_cell_and_corner(run, f0):
    run.setup["figures"]["ring"]["f0_mhz"] = f0
    code, figures, errors = run()
    assert code == 1
    assert f"{WHERE}: f0 {f0:.1f} MHz lies outside 700 to 800 MHz" in errors
    assert [name for name, _ in figures] == FIGURE_NAMES


def test_free_supply_reports_f0_outside_the_window(run):
    run.setup["figures"]["ring"]["f0_mhz"] = 950.0
    code, figures, errors = run(ARGUMENTS + ["--free-supply", "--cd-per-cs", "4"])
    assert code == 0, errors
    assert dict(figures)["f0_mhz"] == "950"
    assert dict(figures)["cd_ff"] == "160"


def test_cs_far_from_its_estimate_stops(run):
    run.setup["figures"]["cs"]["cs_ff"] = 80.0
    code, _, errors = run()
    assert code == 1
    assert f"{WHERE}: Cs 80.0 fF and its node estimate" in errors


def test_fmax_search_whose_top_passes_stops(run):
    run.setup["fmax_limit_mhz"] = 25000.0
    code, figures, errors = run()
    assert code == 1
    assert f"{WHERE}: the top of the fmax search, 20000 MHz, passes" in errors
    assert figures == []


def test_fmax_search_with_no_pass_stops(run):
    run.setup["fmax_limit_mhz"] = 500.0
    code, _, errors = run()
    assert code == 1
    assert "no frequency of the fmax search passes, down to 1000 MHz" in errors


def test_garbled_supply_voltage_exits_1(run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    code, _, errors = run()
    assert code == 1
    assert f"{WHERE}: SIGNOFF_VDD=1.8V is not a number" in errors


@pytest.mark.parametrize("name", SIGNOFF)
def test_missing_signoff_variable_exits_2(run, monkeypatch, name):
    monkeypatch.delenv(name)
    code, figures, errors = run()
    assert code == 2
    assert name in errors
    assert figures == []


def test_waves_with_a_value_that_is_not_finite_stop(tmp_path):
    waves = tmp_path / "run.txt"
    waves.write_text("time v(vpwr) v(vgnd) v(xreg.qb1)\n0 1.8 0 0\n1e-9 1.8 nan 1.8\n")
    with pytest.raises(bench.BenchError, match="run.txt line 3 holds a value that is not finite"):
        bench.read_waves(waves, "w")
