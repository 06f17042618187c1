"""Tests of the TSPC bench's runs outside CI (benches/tspc/study.py, fmax.py) on saved outputs; no ngspice runs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "tspc_study"
sys.path.insert(0, str(ROOT / "benches" / "tspc"))

import fmax  # noqa: E402
import rules  # noqa: E402
import study  # noqa: E402
from spice import ChildFailed  # noqa: E402

BENCH = "tspc_clkbuf_16"
CORNER = "tt_025C_1v80"
WHERE = f"widedrive__clkbuf_16 at {CORNER}"


def case(name):
    return (CASES / name).read_text()


def figures(output="sim_output.txt", log="command_log.txt"):
    return study.run_figures(case(output), case(log) if log else None, BENCH, CORNER, study.BENCH_FIGURES, WHERE)


# figures of a run

def test_output_line_is_read():
    found = study.line_figures(case("sim_output.txt"), BENCH, CORNER, WHERE)
    assert list(found) == list(study.BENCH_FIGURES_32)
    assert found["glitch_run_margin_mv"] == pytest.approx(-9.5477)
    assert found["cd_ff"] == 2250


def test_command_log_is_read_at_full_precision():
    found = figures()
    assert list(found) == list(study.BENCH_FIGURES_32)
    assert found["cs_ff"] == pytest.approx(247.888, abs=1e-4)
    assert found["bench_cpu_s"] == pytest.approx(120.968, abs=1e-4)


def test_output_line_alone_serves_without_command_log():
    assert figures(log=None)["slope_ratio"] == pytest.approx(0.63225, abs=1e-6)


@pytest.mark.parametrize("output, log, says", [
    ("missing_output.txt", "missing_command_log.txt", "printed no slope_ratio"),
    ("missing_output.txt", None, "printed no slope_ratio"),
    ("sim_output.txt", "missing_command_log.txt", "command.log prints"),
    ("garbled_output.txt", None, "cs_ff = none is not a number"),
    ("sim_output.txt", "garbled_command_log.txt", "cs_ff = 247.8x is not a number"),
    ("sim_output.txt", "disagreeing_command_log.txt", "cs_ff is 257.888 in command.log"),
    ("failed_output.txt", None, "printed no figures"),
])
def test_missing_or_garbled_figure_is_refused_naming_cell_and_corner(output, log, says):
    for name in (output, log):
        if name and name not in ("sim_output.txt", "command_log.txt"):
            assert case(name).startswith("# deliberate test case")
    with pytest.raises(study.StudyError) as error:
        figures(output, log)
    assert str(error.value).startswith(WHERE)
    assert says in str(error.value)


def test_a_line_for_another_corner_is_not_taken():
    with pytest.raises(study.StudyError, match="printed 0 lines for tspc_clkbuf_16 at ss_100C_1v60"):
        study.line_figures(case("sim_output.txt"), BENCH, "ss_100C_1v60", WHERE)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "1_000", "0x10", ""])
def test_non_numbers_are_refused(text):
    with pytest.raises(study.StudyError):
        study.number(text, WHERE, "cs_ff")


def replace_signoff(monkeypatch, tmp_path, output, cpu_or_failure):
    """signoff sim replaced: its output is written to the log, and the call returns its CPU or
    raises ChildFailed."""
    monkeypatch.setattr(study, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setitem(study.CONFIGS, "ours", tmp_path / "tspc_ours.toml")

    def child(command, folder, log, where, timeout):
        Path(log).write_text(output)
        if isinstance(cpu_or_failure, Exception):
            raise cpu_or_failure
        return cpu_or_failure

    monkeypatch.setattr(study, "run_child", child)


def simulate_with(monkeypatch, tmp_path, output, cpu_or_failure):
    replace_signoff(monkeypatch, tmp_path, output, cpu_or_failure)
    run = study.Run("bits32", "ours", "widedrive__clkbuf_16", BENCH, CORNER, 32)
    return study.simulate(study.Sim((run,)))[run]


def test_failed_signoff_sim_names_cell_and_corner(monkeypatch, tmp_path):
    with pytest.raises(study.StudyError) as error:
        simulate_with(monkeypatch, tmp_path, case("failed_output.txt"), ChildFailed("signoff exited with 1", 12.0))
    assert str(error.value).startswith(WHERE)
    assert "3 wrong bits" in str(error.value)


def test_signoff_sim_without_figures_is_refused(monkeypatch, tmp_path):
    with pytest.raises(study.StudyError, match=f"^{WHERE}: signoff sim printed 0 lines"):
        simulate_with(monkeypatch, tmp_path, "Not a sign-off.\n", 3.0)


def test_signoff_sim_figures_carry_its_time(monkeypatch, tmp_path):
    found = simulate_with(monkeypatch, tmp_path, case("sim_output.txt"), 95.5)
    assert found["sim_cpu_s"] == 95.5
    assert found["sim_wall_s"] >= 0
    assert found["glitch_run_mv"] == pytest.approx(98.863)


def test_shared_sim_names_the_cell_that_failed(monkeypatch, tmp_path):
    sim = next(sim for sim in study.planned_sims("bits96") if sim.side == "ours")
    passed, failed = sim.runs
    output = case("sim_output.txt").replace(BENCH, passed.bench, 1)
    output += case("failed_output.txt").splitlines()[1].replace(BENCH, failed.bench) + "\n"
    replace_signoff(monkeypatch, tmp_path, output, ChildFailed("signoff exited with 1", 80.0))
    with pytest.raises(study.StudyError) as error:
        study.simulate(sim)
    assert str(error.value).startswith(f"widedrive__clkinv_16 at {CORNER}: signoff sim failed")
    assert str(error.value).count("signoff sim failed") == 1


def test_shared_sim_gives_each_cell_its_figures(monkeypatch, tmp_path):
    sim = next(sim for sim in study.planned_sims("bits96") if sim.side == "kit")
    line = case("sim_output.txt").splitlines()[0]
    output = "\n".join(line.replace(BENCH, run.bench, 1) for run in sim.runs) + "\n"
    replace_signoff(monkeypatch, tmp_path, output, 300.0)
    found = study.simulate(sim)
    assert set(found) == set(sim.runs)
    assert all(figures["sim_runs"] == 2 and figures["sim_cpu_s"] == 300.0 for figures in found.values())


# runs and configurations

def test_planned_runs():
    kit = study.planned_runs("bits32")
    assert len(kit) == 12
    assert {run.bench for run in kit} == {"tspc_clkbuf_16", "tspc_clkinv_16", "tspc_kit_clkbuf_16",
                                          "tspc_kit_clkinv_16"}
    wide = study.planned_runs("bits96")
    assert len(wide) == 4 and {run.corner for run in wide} == {CORNER} and {run.bits for run in wide} == {96}
    assert len(study.planned_runs("fmax")) == 12 and len(study.planned_runs("ideal")) == 3
    sims = study.planned_sims("bits96")
    assert [(sim.side, len(sim.runs)) for sim in sims] == [("ours", 2), ("kit", 2)]
    assert all(len(sim.runs) == 1 for sim in study.planned_sims("bits32"))


def test_every_planned_bench_is_in_its_configuration():
    names = {side: {name for name, cell, command in study.config_benches(side)} for side in study.CONFIGS}
    for kind in study.KINDS:
        for run in study.planned_runs(kind):
            assert run.bench in names[run.side]
    commands = {name: command for name, cell, command in study.config_benches("kit")}
    assert commands["tspc96_kit_clkinv_16"].endswith("--inverting --bits 96 --cd-per-cs 4 --free-supply")
    assert "fmax.py buffered" in commands["tspc_fmax_kit_clkbuf_16"]


# report rules

@pytest.mark.parametrize("figure, inside, past, note", [
    ("glitch_edge_margin_mv", 0.0, -0.001, "miss, below 0"),
    ("glitch_run_margin_mv", 0.0, -0.001, "miss, below 0"),
    ("slope_ratio", 1.0, 1.0001, "miss, above 1"),
    ("trend_ok", 1.0, 0.0, "miss, below 1"),
    ("run_wrong_bits", 0.0, 1.0, "miss, above 0"),
])
def test_miss_note_just_inside_and_just_past(figure, inside, past, note):
    assert study.miss_note(figure, inside) is None
    assert study.miss_note(figure, past) == note


def test_figures_without_a_row_have_no_note():
    assert study.miss_note("f0_mhz", 630.0) is None
    assert study.miss_note("cs_ff", -1.0) is None


@pytest.mark.parametrize("short_bracket, long_bracket", [(92.4, 92.4), (46.2, 92.4), (92.4, 46.2)])
def test_ideal_agreement_within_the_last_step(short_bracket, long_bracket):
    agrees, difference, step = study.ideal_agreement(6741.1, short_bracket, 6741.1 + 92.4, long_bracket)
    assert agrees and step == 92.4 and difference == pytest.approx(92.4)
    assert study.ideal_agreement(6741.1 + 92.4, short_bracket, 6741.1, long_bracket)[0]


@pytest.mark.parametrize("short_bracket, long_bracket", [(92.4, 92.4), (46.2, 92.4), (92.4, 46.2)])
def test_ideal_agreement_just_past_the_last_step(short_bracket, long_bracket):
    assert not study.ideal_agreement(6741.1, short_bracket, 6741.1 + 92.5, long_bracket)[0]
    assert not study.ideal_agreement(6741.1 + 92.5, short_bracket, 6741.1, long_bracket)[0]


def test_ideal_agreement_refuses_an_empty_step():
    with pytest.raises(study.StudyError, match="not positive"):
        study.ideal_agreement(6741.1, 0.0, 6741.1, 92.4)


# tables and the report

def bench_results(changes=None):
    base = figures()
    base.update(sim_wall_s=100.0, sim_cpu_s=96.0, sim_runs=1)
    results = []
    for run in study.planned_runs("bits32"):
        found = dict(base)
        found.update((changes or {}).get((run.cell, run.corner), {}))
        results.append((run, found))
    return results


def ideal_results(long_mhz):
    results = []
    for run in study.planned_runs("ideal"):
        results.append((run, {f"fmax_ideal_mhz_{study.SHORT_BITS}": 6741.1, f"fmax_ideal_bracket_mhz_{study.SHORT_BITS}": 92.4,
                              "fmax_ideal_mhz_32": long_mhz, "fmax_ideal_bracket_mhz_32": 92.4,
                              "bench_cpu_s": 400.0, "sim_wall_s": 420.0, "sim_cpu_s": 410.0, "sim_runs": 1}))
    return results


def write(tmp_path, kind, results, monkeypatch):
    path = tmp_path / f"{kind}.tsv"
    monkeypatch.setitem(study.KINDS, kind, study.Kind(kind, path, study.KINDS[kind].target, study.KINDS[kind].figures))
    table = study.Table(kind, "benches/tspc/study.py test", "commit 0000000, 2026-12-20 00:00 UTC",
                        study.table_rows(kind, results))
    study.write_table(path, table)
    return path


def test_table_round_trip(tmp_path, monkeypatch):
    write(tmp_path, "bits32", bench_results(), monkeypatch)
    table = study.read_table("bits32")
    assert table.run == "commit 0000000, 2026-12-20 00:00 UTC"
    assert table.value("sky130_fd_sc_hd__clkinv_16", "ff_n40C_1v95", "slope_ratio") == pytest.approx(0.63225)


def test_ideal_table_keeps_the_register_length(tmp_path, monkeypatch):
    write(tmp_path, "ideal", ideal_results(6741.1), monkeypatch)
    table = study.read_table("ideal")
    assert table.value(study.REGISTER, CORNER, "fmax_ideal_mhz", 32) == 6741.1
    assert table.value(study.REGISTER, CORNER, "fmax_ideal_bracket_mhz", study.SHORT_BITS) == 92.4
    assert study.disagreements(table) == []


def test_ideal_table_just_past_the_step_says_lengthen(tmp_path, monkeypatch):
    write(tmp_path, "ideal", ideal_results(6741.1 + 92.5), monkeypatch)
    found = study.disagreements(study.read_table("ideal"))
    assert len(found) == 3
    assert "the short register must be lengthened" in found[0]


@pytest.mark.parametrize("change, says", [
    (lambda lines: [line for line in lines if "\tslope_ratio\t" not in line or "ss_100C" not in line],
     "at ss_100C_1v60 has no slope_ratio"),
    (lambda lines: [line.replace("\t0.63225", "\tnone") for line in lines], "slope_ratio = none is not a number"),
    (lambda lines: [line.replace("\t0.63225", "\t") for line in lines], "slope_ratio =  is not a number"),
    (lambda lines: lines[1:], "the first line does not name"),
])
def test_faulty_table_is_refused(tmp_path, monkeypatch, change, says):
    path = write(tmp_path, "bits32", bench_results(), monkeypatch)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(study.StudyError, match=says):
        study.read_table("bits32")


def render(tmp_path, monkeypatch, changes, ideal=None):
    for kind in study.KINDS:
        monkeypatch.setitem(study.KINDS, kind, study.Kind(kind, tmp_path / f"absent_{kind}.tsv",
                                                          study.KINDS[kind].target, study.KINDS[kind].figures))
    write(tmp_path, "bits32", bench_results(changes), monkeypatch)
    if ideal:
        write(tmp_path, "ideal", ideal, monkeypatch)
    monkeypatch.setattr(study, "REPORT", tmp_path / "tspc.md")
    monkeypatch.setattr(study, "REPORT_TABLE", tmp_path / "tspc.tsv")
    study.render()
    return (tmp_path / "tspc.md").read_text()


def test_report_notes_a_miss_beside_the_value(tmp_path, monkeypatch):
    ours, kit = "widedrive__clkbuf_16", "sky130_fd_sc_hd__clkbuf_16"
    text = render(tmp_path, monkeypatch, {
        (ours, CORNER): {"slope_ratio": 1.0001, "glitch_edge_margin_mv": 0.0},
        (kit, CORNER): {"slope_ratio": 1.0, "glitch_edge_margin_mv": -0.001}})
    assert text.startswith("<!-- Written by benches/tspc/study.py report")
    row = next(line for line in text.splitlines() if line.startswith("| slope_ratio |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1] == "1.000 (miss, above 1)" and cells[2] == "1"
    row = next(line for line in text.splitlines() if line.startswith("| glitch_edge_margin_mv |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1] == "0" and cells[2] == "-0.001000 (miss, below 0)"
    assert f"- {ours} at {CORNER}, make tspc-kit: slope_ratio = 1.000 (miss, above 1)" in text
    assert "No run of `make tspc96` is in build/tspc." in text
    assert (tmp_path / "tspc.tsv").read_text().startswith("# written by benches/tspc/study.py report\n")


def test_report_without_any_table_is_refused(tmp_path, monkeypatch):
    for kind in study.KINDS:
        monkeypatch.setitem(study.KINDS, kind, study.Kind(kind, tmp_path / f"absent_{kind}.tsv",
                                                          study.KINDS[kind].target, study.KINDS[kind].figures))
    with pytest.raises(study.StudyError, match="holds no table"):
        study.render()


# the buffered fmax search

def fake_step(limit, calls):
    def step(mhz):
        calls.append(mhz)
        return mhz <= limit, 1.0
    return step


def test_buffered_search_starts_at_1_ghz_and_bisects():
    calls = []
    found, bracket, results, cpu = fmax.search(fake_step(3000.0, calls), WHERE)
    assert calls[0] == rules.COARSE_MHZ[0] == 1000
    assert len(calls) == 4 + rules.BISECTIONS
    assert found <= 3000.0 < found + bracket
    assert bracket == pytest.approx((3611 - 2354) / 2 ** rules.BISECTIONS, abs=0.2)
    assert fmax.last_bracket(results, found) == pytest.approx(bracket)
    assert cpu == len(calls)


def test_buffered_search_fails_where_the_top_passes():
    with pytest.raises(rules.RuleBroken, match="top of the fmax search"):
        fmax.search(fake_step(1e9, []), WHERE)


def test_buffered_search_fails_where_1_ghz_fails():
    with pytest.raises(rules.RuleBroken, match="no frequency of the fmax search passes"):
        fmax.search(fake_step(500.0, []), WHERE)


def test_last_sample_moves_to_the_rounded_stop_time_only():
    # the deck's stop, written to 7 digits, is 3.155 fs short here
    edges, period = [1e-9 + cycle / 1534e6 for cycle in range(48)], 1 / 1534e6
    stop = float(f"{edges[-1] + period:.6e}")
    assert fmax.sample_times(edges, period, stop)[-1] == stop
    assert fmax.sample_times(edges, period, stop - 0.03e-12)[-1] == edges[-1] + period


@pytest.mark.parametrize("long_mhz, lengthen", [(6741.1 - 92.4, False), (6741.1 - 92.5, True)])
def test_report_says_where_the_short_register_must_be_lengthened(tmp_path, monkeypatch, long_mhz, lengthen):
    text = render(tmp_path, monkeypatch, {}, ideal_results(long_mhz))
    assert ("must be lengthened" in text) == lengthen
    assert f"| {CORNER} | 6741.1 | {long_mhz:.1f} |" in text
