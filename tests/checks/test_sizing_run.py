"""Tests of the sizing study's runner (benches/sizing/size.py) with a stand-in ngspice and signoff; the
build tests run the generator of build/cmake."""

import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sizing"
CASE_LIST = CASES / "candidates.toml"
sys.path.insert(0, str(ROOT / "benches" / "sizing"))

import size  # noqa: E402
from size import BenchError  # noqa: E402

LOADS = [0.0005, 0.005, 0.05]
RUN = "commit abc1234, 2026-12-20 10:00 UTC, ngspice-45, 8 cores"


def stimulus():
    return size.drive.Stimulus(
        models=Path("/unused/sky130.lib.spice"), vdd=1.8, temperature=25.0, transition_ns=0.12, ramp_ns=0.2,
        lead_ns=1.0, window_ns=16.0, slew_low=0.2, slew_high=0.8, loads_pf=list(LOADS))


def pair(cell="widedrive__inv_8"):
    return next(pair for pair in size.drive.read_cell_list() if pair.cell == cell)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "fake_ngspice.py", folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("FAKE_FAULT", raising=False)
    return folder


def fake_signoff(folder, script):
    path = folder / "signoff"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)


def inverter_trial(tmp_path, candidate="present"):
    trial = size.Trial("widedrive__inv_8", candidate, "widedrive__inv_8", {}, tmp_path / candidate)
    trial.netlists = {kind: ROOT / "views" / "cdl" / "widedrive__inv_8.cdl" for kind in size.KINDS}
    return trial


# candidate list

def test_case_list_with_its_defaults():
    cells, candidates = size.read_candidate_list(CASE_LIST)
    assert [cell.name for cell in cells] == ["widedrive__inv_8", "widedrive__clkbuf_16"]
    assert cells[0].output_fingers is None and cells[1].output_fingers == 16
    assert cells[1].clock and not cells[1].pair.inverting
    assert candidates[0].entry == {"fingers": 10, "nfets": 10, "wn": 0.465, "wp": 0.825,
                                   "gate_contacts": "both", "strap": "met1", "source_tabs": "none"}
    assert candidates[1].entry["source_tabs"] == "met1"
    assert candidates[2].entry["wp"] == 1.0 and isinstance(candidates[2].entry["wp"], float)
    assert candidates[2].entry["first"] == {"fingers": 3, "nfets": 2, "wn": 0.42, "wp": 1.165}


def test_project_list_holds_every_cell():
    cells, candidates = size.read_candidate_list()
    assert [cell.name for cell in cells] == [
        "widedrive__inv_8", "widedrive__buf_8", "widedrive__clkbuf_16", "widedrive__clkinv_16",
        "widedrive__inv_4", "widedrive__inv_16", "widedrive__inv_24"]
    counts = {cell.name: sum(candidate.cell == cell.name for candidate in candidates) for cell in cells}
    assert counts == {"widedrive__inv_8": 8, "widedrive__buf_8": 8, "widedrive__clkbuf_16": 9,
                      "widedrive__clkinv_16": 13, "widedrive__inv_4": 6, "widedrive__inv_16": 6,
                      "widedrive__inv_24": 6}
    scales = {cell.name: cell.pair.load_scale for cell in cells}
    assert scales["widedrive__inv_24"] == 1.5
    assert {cell.kit for cell in cells if cell.name in ("widedrive__inv_16", "widedrive__inv_24")} == {
        "sky130_fd_sc_hd__inv_16"}
    assert all(scale == 1 for name, scale in scales.items() if name != "widedrive__inv_24")


def test_sizing_file_leaves_defaults_out():
    cells, candidates = size.read_candidate_list(CASE_LIST)
    text = size.sizing_text(candidates[0])
    assert text.startswith("# written by benches/sizing/size.py run: candidate present of widedrive__inv_8")
    assert "nfets" not in text and "source_tabs" not in text
    buffer = size.sizing_text(candidates[2])
    assert "[widedrive__clkbuf_16]\nfingers = 16\nnfets = 14\nwn = 0.42\nwp = 1.0\n" in buffer
    assert "[widedrive__clkbuf_16.first]\nfingers = 3\nnfets = 2\nwn = 0.42\nwp = 1.165\n" in buffer


def case_text(old, new, count=1):
    text = CASE_LIST.read_text()
    assert text.count(old) >= count, old
    return text.replace(old, new, count)


FIRST_INVERTER = 'name = "present"\n'
BUFFER_FIRST = "first = { fingers = 3, wn = 0.42, wp = 1.165, nfets = 2 }"


REFUSALS = [
    (case_text("[[cell]]", "[[cell]\n"), "unreadable candidate list"),
    ("title = \"x\"\n" + CASE_LIST.read_text(), "unknown key title"),
    (re.sub(r"(?s)\[\[candidate\]\].*", "", CASE_LIST.read_text()), r"no \[\[candidate\]\] entry"),
    (case_text("clock = false\n", "clock = false\ncorner = \"tt\"\n"),
     r"cell 1 \(widedrive__inv_8\): unknown key corner"),
    (case_text("clock = false\n", ""), r"cell 1 \(widedrive__inv_8\): missing key clock"),
    (case_text("clock = false", "clock = \"no\""), "clock must be a boolean"),
    (case_text("output_fingers = 16", "output_fingers = 16.0"), "output_fingers must be a whole number"),
    (case_text('name = "widedrive__clkbuf_16"', 'name = "widedrive__inv_8"'), "the cell is listed twice"),
    (case_text('name = "widedrive__clkbuf_16"', 'name = "widedrive__inv_32"'), "has no pair for it"),
    (case_text('kit = "sky130_fd_sc_hd__inv_8"', 'kit = "sky130_fd_sc_hd__inv_4"'),
     "is not sky130_fd_sc_hd__inv_8, the drive bench's kit cell"),
    (case_text(FIRST_INVERTER, FIRST_INVERTER + "corner = \"tt\"\n"),
     r"candidate 1 \(widedrive__inv_8 present\): unknown key corner"),
    (case_text("fingers = 10\n", ""), r"candidate 1 \(widedrive__inv_8 present\): missing key fingers"),
    (case_text("fingers = 10", "fingers = \"10\""), "present\\): fingers must be a whole number"),
    (case_text("fingers = 10", "fingers = 10.0"), "present\\): fingers must be a whole number"),
    (case_text("fingers = 10", "fingers = true"), "present\\): fingers must be a whole number"),
    (case_text("fingers = 10", "fingers = 0"), "present\\): fingers must be a whole number of at least 1"),
    (case_text("wn = 0.465", "wn = -0.465"), "present\\): wn must be a positive number"),
    (case_text("wn = 0.465", "wn = \"0.465\""), "present\\): wn must be a positive number"),
    (case_text('strap = "met1"', 'strap = "li1"'), "strap must be one of met1, not 'li1'"),
    (case_text('gate_contacts = "lower"', 'gate_contacts = "upper"'), r"f11\): gate_contacts must be one of"),
    (case_text('source_tabs = "met1"', 'source_tabs = "met2"'), r"f11\): source_tabs must be one of"),
    (case_text('name = "f11"', 'name = "present"'), r"candidate 2 \(widedrive__inv_8 present\): the name is given twice"),
    (case_text('name = "f11"', 'name = "F11"'), "the name must be of a-z, 0-9 and _"),
    (case_text('name = "f11"', 'name = "kit"'), "the name must be of a-z, 0-9 and _, and not kit or nearest"),
    (case_text('cell = "widedrive__inv_8"', 'cell = "widedrive__buf_8"'),
     r"candidate 1 \(widedrive__buf_8 present\): cell widedrive__buf_8 is not a \[\[cell\]\] of the list"),
    (case_text("nfets = 14", "nfets = 17"), r"n14\): nfets 17 is more than the 16 fingers"),
    (case_text(BUFFER_FIRST, BUFFER_FIRST.replace("nfets = 2", "nfets = 4")),
     r"n14\): first: nfets 4 is more than the 3 fingers"),
    (case_text(BUFFER_FIRST, BUFFER_FIRST.replace("nfets = 2", "strap = \"met1\"")), r"n14\): first: unknown key strap"),
    (case_text(BUFFER_FIRST, BUFFER_FIRST.replace("wn = 0.42, ", "")), r"n14\): first: missing key wn"),
    (case_text(BUFFER_FIRST, "first = 3"), r"n14\): first must be a table"),
    (case_text(BUFFER_FIRST + "\n", ""), r"n14\): widedrive__clkbuf_16 is a buffer and needs a first stage"),
    (case_text(FIRST_INVERTER, FIRST_INVERTER + "first = { fingers = 3, wn = 0.42, wp = 1.165 }\n"),
     r"present\): widedrive__inv_8 is an inverter and takes no first stage"),
    (CASE_LIST.read_text().rsplit("[[candidate]]", 1)[0], "cell widedrive__clkbuf_16 has no candidate"),
]


@pytest.mark.parametrize("text, says", REFUSALS, ids=[says for text, says in REFUSALS])
def test_candidate_list_refusals(tmp_path, text, says):
    path = tmp_path / "candidates.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match=says) as error:
        size.read_candidate_list(path)
    assert str(error.value).startswith(str(path))


def test_candidate_list_missing_or_not_utf8(tmp_path):
    with pytest.raises(BenchError, match=r"nothing\.toml: cannot read the candidate list"):
        size.read_candidate_list(tmp_path / "nothing.toml")
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe[[cell]]\n")
    with pytest.raises(BenchError, match="cannot read the candidate list"):
        size.read_candidate_list(path)


def test_cell_and_candidate_filters():
    cells, candidates = size.read_candidate_list(CASE_LIST)
    chosen = size.select_cells(cells, ["widedrive__clkbuf_16"])
    assert [cell.name for cell in chosen] == ["widedrive__clkbuf_16"]
    assert [candidate.name for candidate in size.select_candidates(chosen, candidates, [])] == ["n14"]
    with pytest.raises(BenchError, match="no candidate present among those of widedrive__clkbuf_16"):
        size.select_candidates(chosen, candidates, ["present"])
    with pytest.raises(BenchError, match="cell widedrive__inv_32 is not in the candidate list"):
        size.select_cells(cells, ["widedrive__inv_32"])


# build and extraction

def candidate_trial(tmp_path, wn):
    entry = {"fingers": 10, "nfets": 10, "wn": wn, "wp": 0.825, "gate_contacts": "both", "strap": "met1",
             "source_tabs": "none"}
    return size.Trial("widedrive__inv_8", "trial", "widedrive__inv_8", entry, tmp_path / "trial")


def test_failed_build_stays_a_failed_result(tmp_path):
    assert size.GENERATOR.is_file(), "build the generator first (make fresh)"
    trial = size.prepare_candidate(candidate_trial(tmp_path, 0.1))
    assert trial.error.startswith("build: widedrive failed (")
    assert "wn 0.100 um is below 0.420 um" in trial.error
    assert trial.netlists == {} and "build" in trial.cpu

    kit = size.Trial("widedrive__inv_8", "kit", "sky130_fd_sc_hd__inv_8", {}, tmp_path / "kit")
    kit.figures = {kind: figure_rows(1.0) for kind in size.KINDS}
    kit.pull_down_ua, kit.pull_up_ua = 2000.0, 1900.0
    study = [(trial.cell, trial.result()), (kit.cell, kit.result())]
    verdicts = {(cell, result["candidate"]): size.run_verdict(result) for cell, result in study}
    size.write_figures(tmp_path / "figures.tsv", "tester", RUN, study)
    size.write_candidates(tmp_path / "candidates.tsv", "tester", RUN, study, verdicts)
    identity, again, verdicts = size.read_study(tmp_path / "figures.tsv", tmp_path / "candidates.tsv")
    failed = again[0][1]
    assert failed["error"] == trial.error and failed["extracted"] == [] and failed["sites"] is None
    assert failed["entry"] == trial.entry
    assert verdicts[("widedrive__inv_8", "trial")] == ("failed", trial.error)


def test_failed_extraction_stays_a_failed_result(tmp_path, fake_ngspice):
    fake_signoff(fake_ngspice, "echo 'magic: no such tech file'\nexit 2\n")
    trial = size.prepare_candidate(candidate_trial(tmp_path, 0.465))
    assert trial.error.startswith("extract: signoff failed (magic: no such tech file); see ")
    assert trial.sites == 6 and trial.area_um2 == pytest.approx(2.76 * 5.44)
    assert (trial.folder / "signoff.toml").read_text().count("parasitics = \"rc\"") == 1

    fake_signoff(fake_ngspice, "exit 0\n")
    trial = size.prepare_candidate(candidate_trial(tmp_path, 0.465))
    assert trial.error == "extract: signoff extract did not write build/extracted/widedrive__inv_8.spice"


def test_failed_kit_extraction_stops(tmp_path, fake_ngspice):
    trials = [size.Trial("widedrive__inv_8", "kit", "sky130_fd_sc_hd__inv_8", {}, tmp_path / "kit"),
              size.Trial("widedrive__inv_8", "nearest", "sky130_fd_sc_hd__inv_16", {}, tmp_path / "nearest")]
    fake_signoff(fake_ngspice, "exit 1\n")
    with pytest.raises(BenchError, match="widedrive__inv_8, kit cells: signoff exited with 1"):
        size.extract_kit(trials, tmp_path)
    fake_signoff(fake_ngspice, "mkdir -p build/extracted; touch build/extracted/sky130_fd_sc_hd__inv_8.spice\n")
    with pytest.raises(BenchError, match="did not write .*sky130_fd_sc_hd__inv_16.spice"):
        size.extract_kit(trials, tmp_path)


# simulation with the stand-in ngspice

def test_simulation_gives_figures_at_every_load(tmp_path, fake_ngspice):
    trial = inverter_trial(tmp_path)
    rows, cpu = size.simulate(trial, "extracted", pair(), stimulus())
    assert [row["load_pf"] for row in rows] == LOADS
    assert rows[0]["tphl_ps"] == pytest.approx(20.0) and rows[0]["transition_ps"] == pytest.approx(120.0)
    assert rows[2]["cin_ramp_fall_ff"] == pytest.approx(3e-14 / 1.8 * 1e15)
    assert cpu >= 0
    assert (trial.folder / "extracted" / "bench.sp").read_text().startswith("* written by benches/sizing/size.py run")


@pytest.mark.parametrize("fault, says", [
    ("delay_inrise_1:missing", "ngspice printed no value for measurement delay_inrise_1"),
    ("qramp_infall_2:garbled", "garbled value of measurement qramp_infall_2"),
    ("slew_infall_0:failed", "ngspice reports measurement slew_infall_0 as failed"),
])
@pytest.mark.parametrize("kind", ["extracted", "schematic"])
def test_faulty_measurement_stops_naming_cell_candidate_and_netlist(tmp_path, fake_ngspice, monkeypatch,
                                                                     fault, says, kind):
    monkeypatch.setenv("FAKE_FAULT", fault)
    with pytest.raises(BenchError) as error:
        size.simulate(inverter_trial(tmp_path, "f11"), kind, pair(), stimulus())
    message = str(error.value)
    assert message.startswith(f"widedrive__inv_8 candidate f11: widedrive__inv_8, {kind} netlist, load ")
    assert says in message


def test_crashed_ngspice_fails_the_candidate_and_stops_on_a_kit_cell(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_FAULT", ":crash")
    trial = inverter_trial(tmp_path)
    value, cpu, error = size.guarded(trial, lambda: size.simulate(trial, "extracted", pair(), stimulus()))
    assert value is None
    assert error.startswith("simulate: widedrive__inv_8 candidate present, widedrive__inv_8, extracted netlist: "
                            "ngspice exited with 3")
    kit = size.Trial("widedrive__inv_8", "kit", "widedrive__inv_8", {}, tmp_path / "kit")
    kit.netlists = trial.netlists
    with pytest.raises(BenchError, match="widedrive__inv_8 candidate kit: .*ngspice exited with 3"):
        size.guarded(kit, lambda: size.simulate(kit, "extracted", pair(), stimulus()))


def test_simulate_all_records_a_crash_as_the_candidates_error(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_FAULT", ":crash")
    cells, _ = size.read_candidate_list(CASE_LIST)
    trial = inverter_trial(tmp_path)
    size.simulate_all([trial], {cell.name: cell for cell in cells}, {"widedrive__inv_8": {"ours": stimulus(), "kit": stimulus()}}, 2)
    assert trial.error.startswith("simulate: ") and trial.transients == 2
    assert trial.result()["extracted"] == [] and trial.result()["pull_down_ua"] is None


# saturation currents

def kit_subckt(cell):
    netlist = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / size.drive.KIT / size.drive.KIT_SCHEMATIC
    return size.spice.subckt(netlist, cell)


def test_output_devices_of_the_kit_and_our_buffer():
    ports, text = kit_subckt("sky130_fd_sc_hd__inv_8")
    devices = size.output_devices(text, ports, "Y", "kit")
    assert [kind for kind, *_ in devices].count("n") == 8 and [kind for kind, *_ in devices].count("p") == 8
    assert {model for kind, model, parameters in devices} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}

    ports, text = kit_subckt("sky130_fd_sc_hd__buf_16")
    devices = size.output_devices(text, ports, "X", "kit")
    assert len(devices) == 32

    ports, text = size.spice.subckt(ROOT / "views" / "cdl" / "widedrive__buf_8.cdl", "widedrive__buf_8")
    devices = size.output_devices(text, ports, "X", "ours")
    assert len(devices) == 20
    assert all(parameters == ["w=0.465", "l=0.150"] for kind, model, parameters in devices if kind == "n")


def test_output_devices_refuse_what_they_cannot_bias():
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    header = ".subckt cell A VGND VNB VPB VPWR Y\n"
    nfet = "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    pfet = "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    with pytest.raises(BenchError, match="R1 is not a transistor"):
        size.output_devices(header + nfet + pfet + "R1 Y VGND 100\n.ends\n", ports, "Y", "cell")
    with pytest.raises(BenchError, match="X3 is a sky130_fd_pr__res_generic_po, not an nfet or pfet"):
        size.output_devices(header + nfet + pfet + "X3 Y A VGND VNB sky130_fd_pr__res_generic_po w=1\n.ends\n",
                            ports, "Y", "cell")
    with pytest.raises(BenchError, match="no pfet has its drain or source on Y"):
        size.output_devices(header + nfet + ".ends\n", ports, "Y", "cell")
    with pytest.raises(BenchError, match="no port X"):
        size.output_devices(header + nfet + pfet + ".ends\n", ports, "X", "cell")
    joined = size.output_devices(header + "X1 Y A VGND VNB\n+ sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n" + pfet,
                                 ports, "Y", "cell")
    assert joined[0] == ("n", "sky130_fd_pr__nfet_01v8", ["w=0.65", "l=0.15"])


def test_saturation_sums_by_type(tmp_path, fake_ngspice):
    trial = inverter_trial(tmp_path)
    (pull_down, pull_up), cpu = size.saturation(trial, pair(), stimulus())
    assert (pull_down, pull_up) == (pytest.approx(10 * 100.0), pytest.approx(10 * 100.0))
    deck = (trial.folder / "saturation" / "saturation.sp").read_text()
    assert "xsat0 bias0 bias0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150" in deck
    assert "xsat1 0 0 bias1 bias1 sky130_fd_pr__pfet_01v8 w=0.825 l=0.150" in deck


@pytest.mark.parametrize("fault, says", [
    ("isat_3:missing", "ngspice printed no value for current isat_3"),
    ("isat_0:garbled", "garbled current"),
])
def test_faulty_current_stops(tmp_path, fake_ngspice, monkeypatch, fault, says):
    monkeypatch.setenv("FAKE_FAULT", fault)
    with pytest.raises(BenchError, match=f"widedrive__inv_8 candidate present: widedrive__inv_8, saturation deck: {says}"):
        size.saturation(inverter_trial(tmp_path), pair(), stimulus())


def test_read_currents_refuses_repeats_and_non_positive_values():
    with pytest.raises(BenchError, match="isat_0 is printed twice"):
        size.read_currents("isat_0 = 1e-4\nisat_0 = 1e-4\n", 1, "deck")
    with pytest.raises(BenchError, match="isat_2 is printed twice or is not of the deck"):
        size.read_currents("isat_0 = 1e-4\nisat_1 = 1e-4\nisat_2 = 1e-4\n", 2, "deck")
    with pytest.raises(BenchError, match="isat_1 is -1e-06 A, not positive"):
        size.read_currents("isat_0 = 1e-4\nisat_1 = -1e-6\n", 2, "deck")
    with pytest.raises(BenchError, match="ngspice error on output line 2"):
        size.read_currents("isat_0 = 1e-4\nError: no such vector isat_1\n", 2, "deck")


# child processes and the pool

def test_child_time_out_and_exit_code(tmp_path):
    with pytest.raises(size.ChildFailed, match="sleep did not finish within 0.5 s") as error:
        size.spice.run_child(["sleep", "10"], tmp_path, tmp_path / "sleep.log", "test", timeout=0.5)
    assert error.value.cpu < 0.5
    with pytest.raises(size.ChildFailed, match="false exited with 1"):
        size.spice.run_child(["false"], tmp_path, tmp_path / "false.log", "test")
    assert size.spice.run_child(["true"], tmp_path, tmp_path / "true.log", "test") >= 0


def test_pool_stops_on_the_first_error_and_starts_nothing_more():
    started = []

    def task(number):
        started.append(number)
        if number == 1:
            raise BenchError("task 1 went wrong")
        return number

    with pytest.raises(BenchError, match="task 1 went wrong"):
        size.run_pool([lambda number=number: task(number) for number in range(5)], 1)
    assert started == [0, 1]
    assert size.run_pool([lambda number=number: task(number) for number in (3, 0, 2)], 2) == [3, 0, 2]


# tables

def figure_rows(scale):
    rows = []
    for load in LOADS:
        rows.append({name: scale * (index + 1) * (1 + load) for index, name in enumerate(size.FIGURE_NUMBERS)}
                    | {"load_pf": load, "transition_ps": 122.474})
    return rows


def sample_study():
    cells, candidates = size.read_candidate_list(CASE_LIST)
    study = []
    for number, candidate in enumerate(candidates):
        result = {"cell": candidate.cell, "candidate": candidate.name, "entry": candidate.entry, "error": "",
                  "sites": 11 + number, "area_um2": 59.84 + number, "pull_down_ua": 2600.5, "pull_up_ua": 2450.25,
                  "extracted": figure_rows(1.1 + number), "schematic": figure_rows(1.0)}
        study.append((candidate.cell, result))
    study[1][1].update(error="simulate: ngspice exited with 3", sites=None, area_um2=None, pull_down_ua=None,
                       pull_up_ua=None, extracted=[], schematic=[])
    for reference, name in (("kit", "sky130_fd_sc_hd__inv_8"), ("nearest", "sky130_fd_sc_hd__inv_16")):
        study.append(("widedrive__inv_8", {
            "cell": name, "candidate": reference, "entry": {}, "error": "", "sites": None, "area_um2": None,
            "pull_down_ua": 1800.0, "pull_up_ua": 1900.0, "extracted": figure_rows(0.9), "schematic": figure_rows(0.8)}))
    return study


def write_sample(tmp_path):
    study = sample_study()
    verdicts = {(cell, result["candidate"]): size.run_verdict(result) for cell, result in study}
    size.write_figures(tmp_path / "figures.tsv", "benches/sizing/size.py run", RUN, study)
    size.write_candidates(tmp_path / "candidates.tsv", "benches/sizing/size.py run", RUN, study, verdicts)
    return study


def approximately(result):
    return result | {kind: [{name: pytest.approx(value, rel=1e-6) for name, value in row.items()}
                            for row in result[kind]] for kind in size.KINDS}


def test_tables_round_trip(tmp_path):
    study = write_sample(tmp_path)
    identity, again, verdicts = size.read_study(tmp_path / "figures.tsv", tmp_path / "candidates.tsv")
    assert identity == RUN
    assert again == [(cell, approximately(result)) for cell, result in study]
    assert verdicts[("widedrive__inv_8", "present")] == ("-", "")
    assert verdicts[("widedrive__inv_8", "f11")] == ("failed", "simulate: ngspice exited with 3")
    assert verdicts[("widedrive__inv_8", "kit")] == ("reference", "")
    lines = (tmp_path / "candidates.tsv").read_text().splitlines()
    assert lines[0] == f"# written by benches/sizing/size.py run; run: {RUN}"
    assert lines[4].split("\t")[3:11] == ["16", "14", "0.42", "1", "3", "2", "0.42", "1.165"]


def edited(path, line, old, new):
    lines = path.read_text().splitlines()
    assert old in lines[line - 1], (old, lines[line - 1])
    lines[line - 1] = lines[line - 1].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("table, line, old, new, says", [
    ("figures.tsv", 3, "0.0005", "fast", r"figures\.tsv:3: load_pf 'fast' is not a number"),
    ("figures.tsv", 3, "\t", "\t\t", r"figures\.tsv:3: 17 fields, not 16"),
    ("figures.tsv", 3, "extracted", "layout", "unknown netlist 'layout'"),
    ("figures.tsv", 3, "present", "other", "widedrive__inv_8 candidate other .* is not in"),
    ("figures.tsv", 4, "0.005", "0.006", "the extracted and schematic figures are not at the same loads"),
    ("figures.tsv", 2, "tplh_ps", "delay_ps", r"figures\.tsv:2: the header is not"),
    ("figures.tsv", 1, "run: ", "run: other ", r"figures\.tsv is of the run other"),
    ("candidates.tsv", 1, "# written by", "# made by", r"candidates\.tsv:1: the first line does not name"),
    ("candidates.tsv", 3, "\t10\t", "\tten\t", r"candidates\.tsv:3: fingers 'ten' is not a whole number"),
    ("candidates.tsv", 3, "\tboth\t", "\tupper\t", "gate_contacts 'upper' is not one of"),
    ("candidates.tsv", 3, "\t11\t", "\t-\t", "sites and area must be given exactly for the candidates that ran"),
    ("candidates.tsv", 3, "2600.5", "-", "the saturation currents must be given exactly where the cell ran"),
    ("candidates.tsv", 4, "simulate: ngspice exited with 3", "-", "a failed candidate without its error"),
    ("candidates.tsv", 4, "failed", "chosen", "the saturation currents must be given"),
    ("candidates.tsv", 3, "2450.25\t-\t-", "2450.25\tbest\t-", "verdict 'best' for candidate present"),
    ("candidates.tsv", 6, "reference", "-", "verdict '-' for candidate kit"),
    ("candidates.tsv", 6, "\t-\t-\t-\t-", "\t4\t-\t-\t-", "a kit cell's row gives a sizing"),
    ("candidates.tsv", 7, "\tnearest\t", "\tkit\t", r"candidates\.tsv:7: widedrive__inv_8 candidate kit is given twice"),
])
def test_garbled_table_fails(tmp_path, table, line, old, new, says):
    write_sample(tmp_path)
    edited(tmp_path / table, line, old, new)
    with pytest.raises(size.TableError, match=says):
        size.read_study(tmp_path / "figures.tsv", tmp_path / "candidates.tsv")


def test_figures_of_a_failed_candidate_fail(tmp_path):
    write_sample(tmp_path)
    path = tmp_path / "figures.tsv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[2].replace("present", "f11")]) + "\n")
    with pytest.raises(size.TableError, match="widedrive__inv_8 candidate f11 failed and has figures"):
        size.read_study(path, tmp_path / "candidates.tsv")


def test_missing_tables_fail(tmp_path):
    with pytest.raises(size.TableError, match="cannot read the candidate table"):
        size.read_study(tmp_path / "figures.tsv", tmp_path / "candidates.tsv")
    write_sample(tmp_path)
    (tmp_path / "figures.tsv").unlink()
    with pytest.raises(size.TableError, match="cannot read the figure table"):
        size.read_study(tmp_path / "figures.tsv", tmp_path / "candidates.tsv")


def cost_trials():
    first = size.Trial("widedrive__inv_8", "present", "widedrive__inv_8", {}, Path("unused"))
    first.cpu = {"build": 0.02, "extract": 2.0, "extracted": 30.0, "schematic": 12.5, "saturation": 4.0}
    first.transients = 2
    failed = size.Trial("widedrive__inv_8", "f11", "widedrive__inv_8", {}, Path("unused"), error="build: x")
    failed.cpu = {"build": 0.01}
    kit = size.Trial("widedrive__inv_8", "kit", "sky130_fd_sc_hd__inv_8", {}, Path("unused"))
    kit.cpu = {"extract": 2.5, "extracted": 70.0, "schematic": 17.0, "saturation": 4.5}
    kit.transients = 2
    return [first, failed, kit]


def test_cost_table(tmp_path):
    path = tmp_path / "cost.tsv"
    size.write_cost(path, "tester", RUN, cost_trials())
    lines = path.read_text().splitlines()
    assert lines[2].split("\t") == ["widedrive__inv_8", "present", "widedrive__inv_8", "2",
                                    "0.02", "2.00", "30.00", "12.50", "4.00", "48.52"]
    assert lines[3].split("\t")[3:] == ["0", "0.01", "-", "-", "-", "-", "0.01"]
    assert lines[-1].split("\t") == ["total", "-", "-", "4", "0.03", "4.50", "100.00", "29.50", "8.50", "142.53"]
    identity, cells, total = size.read_cost(path)
    assert identity == RUN
    assert cells == {"widedrive__inv_8": {"candidates": 2, "transients": 4, "cpu_s": pytest.approx(142.53)}}
    assert total == {"candidates": 2, "transients": 4, "cpu_s": pytest.approx(142.53)}

    path.write_text(path.read_text().replace("142.53", "140.00"))
    with pytest.raises(size.TableError, match="the total is not the sum of the rows"):
        size.read_cost(path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(size.TableError, match="no total row"):
        size.read_cost(path)


def test_complete_study_against_the_list():
    cells, candidates = size.read_candidate_list(CASE_LIST)
    study = sample_study()
    study += [("widedrive__clkbuf_16", {"candidate": reference, "entry": {}}) for reference in size.REFERENCES]
    size.check_complete(cells, candidates, study)
    with pytest.raises(BenchError, match="has no row of widedrive__clkbuf_16 candidate nearest"):
        size.check_complete(cells, candidates, study[:-1])
    changed = [(cell, dict(result, entry=dict(result["entry"], wn=0.44)) if result["candidate"] == "present"
                else result) for cell, result in study]
    with pytest.raises(BenchError, match="widedrive__inv_8 candidate present differs from the candidate list"):
        size.check_complete(cells, candidates, changed)


def test_an_off_grid_width_fails_its_candidate_at_the_build(tmp_path, monkeypatch):
    cells, candidates = size.read_candidate_list(CASE_LIST)
    entry = dict(candidates[0].entry, wp=0.8255)
    monkeypatch.setattr(size, "RUNS", tmp_path)
    trial = size.Trial(candidates[0].cell, "off_grid", candidates[0].cell, entry, tmp_path / "off_grid")
    size.prepare_candidate(trial)
    assert trial.error.startswith("build: ") and "0.001 um grid" in trial.error
