"""Tests of tools/sizing_liberty.py on the made-up tables of tests/cases/sizing_liberty."""

import filecmp
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "sizing_liberty.py"
CASES = ROOT / "tests" / "cases" / "sizing_liberty"

# loaded under a name of its own, since other case folders have a make_cases.py too
SPEC = importlib.util.spec_from_file_location("sizing_liberty_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)

INV, BUF = cases.CELLS
FILES = ("sizing.tsv", "sizing_candidates.tsv", "small.lib", "sizing.toml")
LAST_LINE = "sizing_liberty: 18 comparisons, all within bounds"
LINE = re.compile(r"^(\S+) (\S+) (\S+) against (\S+)(?: of A)? at (\S+) ps and (\S+) pF: "
                  r"(\S+) (\S+) against (\S+) \S+, (\S+) \S+ \((\S+)%(?: of the larger)?, limit ([^)]+)\)(  FAIL)?$", re.M)

TIMING = [("tplh_ps", "cell_rise"), ("tphl_ps", "cell_fall"), ("rise_ps", "rise_transition"),
          ("fall_ps", "fall_transition")]


class Case:
    def __init__(self, folder):
        self.folder = folder
        for name in FILES:
            shutil.copy(CASES / name, folder / name)

    def path(self, name):
        return self.folder / name

    def run(self):
        paths = [str(self.path(name)) for name in FILES]
        return subprocess.run([sys.executable, str(TOOL), *paths], capture_output=True, text=True, timeout=60)

    def replace(self, name, old, new, count=1):
        text = self.path(name).read_text()
        assert text.count(old) >= count, old
        self.path(name).write_text(text.replace(old, new, count))

    def rows(self, name):
        lines = self.path(name).read_text().splitlines()
        header = lines[1].split("\t")
        return lines[0], header, [dict(zip(header, line.split("\t"))) for line in lines[2:]]

    def write_rows(self, name, first, header, rows):
        lines = [first, "\t".join(header)] + ["\t".join(row[column] for column in header) for row in rows]
        self.path(name).write_text("\n".join(lines) + "\n")

    def edit_rows(self, name, select, change):
        first, header, rows = self.rows(name)
        chosen = [row for row in rows if select(row)]
        assert chosen
        for row in chosen:
            change(row)
        self.write_rows(name, first, header, rows)

    def set_figures(self, cell, point, netlist="extracted", **values):
        self.edit_rows("sizing.tsv", lambda row: is_row(row, cell, point, netlist), lambda row: row.update(
            {column: value if isinstance(value, str) else cases.figure(value) for column, value in values.items()}))

    def set_entry(self, cell, candidate, **values):
        self.edit_rows("sizing_candidates.tsv", lambda row: row["cell"] == cell.name and row["candidate"] == candidate,
                       lambda row: row.update(values))

    def drop_rows(self, name, select):
        first, header, rows = self.rows(name)
        kept = [row for row in rows if not select(row)]
        assert len(kept) < len(rows)
        self.write_rows(name, first, header, kept)


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def is_row(row, cell, point, netlist="extracted"):
    """The chosen candidate's row at load `point` of the middle input transition."""
    return (row["cell"] == cell.name and row["candidate"] == cell.chosen and row["netlist"] == netlist
            and row["transition_ps"] == cases.figure(1000 * cell.transitions[cases.MIDDLE])
            and row["load_pf"] == cases.figure(cell.loads[point]))


def liberty_middle(cell, kind):
    return 1000 * cell.middle[kind]


def comparisons(completed):
    return {(match.group(1), match.group(3)): match for match in LINE.finditer(completed.stdout)}


def failed(completed):
    return [line[len("sizing_liberty: failed: "):] for line in completed.stdout.splitlines()
            if line.startswith("sizing_liberty: failed: ")]


def fails_only(completed, *figures):
    assert completed.returncode == 1, completed.stdout + completed.stderr
    found = comparisons(completed)
    missed = sorted(key for key, match in found.items() if match.group(13))
    assert missed == sorted(figures), completed.stdout
    assert len(failed(completed)) == len(figures)
    plural = "" if len(figures) == 1 else "s"
    assert completed.stdout.splitlines()[-1] == f"sizing_liberty: 18 comparisons, {len(figures)} failure{plural}"


def passes(completed):
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert completed.stdout.splitlines()[-1] == LAST_LINE
    assert "FAIL" not in completed.stdout and completed.stderr == ""


def stops(completed, *words):
    assert completed.returncode == 1, completed.stdout + completed.stderr
    assert completed.stdout == ""
    for word in words:
        assert word in completed.stderr, completed.stderr


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), "--out", str(tmp_path)], check=True)
    for name in FILES:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


# all agree

def test_all_agree(case):
    completed = case.run()
    passes(completed)
    lines = completed.stdout.splitlines()
    assert len(lines) == 19
    assert lines[0] == (f"widedrive__inv_8 n10 entry: fingers 10, nfets 10, wn 0.465, wp 0.825, gate_contacts both, "
                        f"strap met1, source_tabs none, as in {case.path('sizing.toml')}")
    assert lines[9].startswith("widedrive__buf_8 f4 entry: fingers 10, nfets 9, wn 0.465, wp 0.825, first_fingers 4, "
                               "first_nfets 4, first_wn 0.465, first_wp 0.655, gate_contacts both, strap met1, "
                               "source_tabs met1, as in")
    found = comparisons(completed)
    assert len(found) == 16

    rise = found[("widedrive__inv_8", "tplh_ps")]
    assert rise.group(4) == "cell_rise" and rise.group(5) == "122.474" and rise.group(6) == "0.0227538"
    assert (rise.group(7), rise.group(8), rise.group(9)) == ("74.28947", "ps", "73.9935")
    assert (rise.group(10), rise.group(11), rise.group(12)) == ("+0.296", "+0.40", "2%")

    capacitance = found[("widedrive__buf_8", "cin_ramp_fall_ff")]
    assert capacitance.group(4) == "fall_capacitance" and capacitance.group(6) == "0.0005"
    assert (capacitance.group(9), capacitance.group(11), capacitance.group(12)) == ("6.2792", "+1.20", "10%")

    energy = found[("widedrive__inv_8", "energy_fall_fj")]
    assert (energy.group(7), energy.group(9), energy.group(11)) == ("-13.87809", "-13.8228", "-0.40")
    assert energy.group(12) == "10% or 0.5 fJ"


def test_buffer_grid_is_its_own(case):
    found = comparisons(case.run())
    assert found[("widedrive__buf_8", "tphl_ps")].group(6) == "0.0276739"
    assert found[("widedrive__buf_8", "tphl_ps")].group(9) == "197.534"


# timing within 2%, each figure alone and in both directions

@pytest.mark.parametrize("column, kind", TIMING)
@pytest.mark.parametrize("factor, shown", [(1.0201, "+2.01"), (0.9799, "-2.01")])
def test_timing_just_past_fails(case, column, kind, factor, shown):
    case.set_figures(INV, cases.MIDDLE, **{column: liberty_middle(INV, kind) * factor})
    completed = case.run()
    fails_only(completed, ("widedrive__inv_8", column))
    assert comparisons(completed)[("widedrive__inv_8", column)].group(11) == shown


@pytest.mark.parametrize("column, kind", TIMING)
@pytest.mark.parametrize("factor, shown", [(1.0199, "+1.99"), (0.9801, "-1.99")])
def test_timing_just_inside_passes(case, column, kind, factor, shown):
    case.set_figures(BUF, cases.MIDDLE, **{column: liberty_middle(BUF, kind) * factor})
    completed = case.run()
    passes(completed)
    assert comparisons(completed)[("widedrive__buf_8", column)].group(11) == shown


def test_figure_that_rounds_to_the_limit_shows_more_digits(case):
    case.set_figures(INV, cases.MIDDLE, tplh_ps=liberty_middle(INV, "cell_rise") * 1.02004)
    completed = case.run()
    fails_only(completed, ("widedrive__inv_8", "tplh_ps"))
    assert comparisons(completed)[("widedrive__inv_8", "tplh_ps")].group(11) == "+2.004"


@pytest.mark.parametrize("first, second", [("tplh_ps", "tphl_ps"), ("rise_ps", "fall_ps")])
@pytest.mark.parametrize("cell", [INV, BUF], ids=["inv_8", "buf_8"])
def test_swapped_edges_fail(case, cell, first, second):
    _, _, rows = case.rows("sizing.tsv")
    row = next(row for row in rows if is_row(row, cell, cases.MIDDLE))
    case.set_figures(cell, cases.MIDDLE, **{first: row[second], second: row[first]})
    fails_only(case.run(), (cell.name, first), (cell.name, second))


# input capacitance and energy within 10%, each figure alone and in both directions

CAPACITANCE = [("cin_ramp_rise_ff", "rise_capacitance"), ("cin_ramp_fall_ff", "fall_capacitance")]
ENERGY = [("energy_rise_fj", "rise_power"), ("energy_fall_fj", "fall_power")]


@pytest.mark.parametrize("column, key", CAPACITANCE)
@pytest.mark.parametrize("factor, met, shown", [
    (1.101, False, "+10.10"), (0.899, False, "-10.10"), (1.099, True, "+9.90"), (0.901, True, "-9.90")])
def test_capacitance_at_the_lightest_load(case, column, key, factor, met, shown):
    case.set_figures(INV, 0, **{column: 1000 * getattr(INV, key) * factor})
    completed = case.run()
    if met:
        passes(completed)
    else:
        fails_only(completed, ("widedrive__inv_8", column))
    assert comparisons(completed)[("widedrive__inv_8", column)].group(11) == shown


@pytest.mark.parametrize("column, kind", ENERGY)
@pytest.mark.parametrize("factor, met, shown", [
    # the larger magnitude is the study's above the Liberty and the Liberty's below it
    (1 / 0.899, False, "10.10"), (0.899, False, "10.10"), (1 / 0.901, True, "9.90"), (0.901, True, "9.90")])
def test_energy_at_the_middle_grid_point(case, column, kind, factor, met, shown):
    case.set_figures(INV, cases.MIDDLE, **{column: liberty_middle(INV, kind) * factor})
    completed = case.run()
    if met:
        passes(completed)
    else:
        fails_only(completed, ("widedrive__inv_8", column))
    assert comparisons(completed)[("widedrive__inv_8", column)].group(11).lstrip("+-") == shown


@pytest.mark.parametrize("study, met", [(0.31, True), (0.29, False), (1.29, True), (1.31, False), (-0.2, False)])
def test_small_energy_passes_within_half_a_femtojoule(case, study, met):
    # the Liberty's 0.8 fJ against the study's, every one of them more than 10% apart
    case.set_figures(BUF, cases.MIDDLE, energy_fall_fj=study)
    completed = case.run()
    if met:
        passes(completed)
    else:
        fails_only(completed, ("widedrive__buf_8", "energy_fall_fj"))


def test_rows_of_other_netlists_candidates_and_points_are_not_read(case):
    # the chosen candidate's schematic row at the middle point and the kept candidate's extracted
    # one are far off in the case itself; here the middle transition's other rows are off as well
    for point in range(len(INV.loads)):
        if point not in (0, cases.MIDDLE):
            case.set_figures(INV, point, tplh_ps=1.0, cin_ramp_rise_ff=1.0, energy_fall_fj=100.0)
    passes(case.run())


# the chosen entry against the sizing file

@pytest.mark.parametrize("cell, field, value, sizing", [
    (INV, "fingers", "11", "10"),
    (INV, "nfets", "9", "10"),
    (INV, "wn", "0.44", "0.465"),
    (INV, "wp", "0.8", "0.825"),
    (INV, "gate_contacts", "lower", "both"),
    (INV, "strap", "met2", "met1"),
    (INV, "source_tabs", "met1", "none"),
    (BUF, "nfets", "-", "9"),
    (BUF, "source_tabs", "-", "met1"),
    (BUF, "first_fingers", "3", "4"),
    (BUF, "first_nfets", "3", "4"),
    (BUF, "first_wn", "0.42", "0.465"),
    (BUF, "first_wp", "0.6", "0.655"),
])
def test_chosen_entry_that_differs_in_one_field_fails(case, cell, field, value, sizing):
    # an empty first_nfets follows first_fingers, so it is written out here
    case.set_entry(cell, cell.chosen, **({"first_nfets": "4", field: value} if cell is BUF else {field: value}))
    completed = case.run()
    assert completed.returncode == 1
    shown = {"nfets": "10", "source_tabs": "none"}[field] if value == "-" else value
    expected = f"{cell.name} {cell.chosen} entry: {field} {shown} where {case.path('sizing.toml')} has {sizing}"
    assert failed(completed) == [expected]
    assert len(comparisons(completed)) == 16


def test_missing_first_stage_fails(case):
    case.set_entry(BUF, "f4", first_fingers="-", first_nfets="-", first_wn="-", first_wp="-")
    completed = case.run()
    assert completed.returncode == 1
    assert failed(completed) == [
        "widedrive__buf_8 f4 entry: " + "; ".join(
            f"{field} absent where {case.path('sizing.toml')} has {value}"
            for field, value in (("first_fingers", 4), ("first_nfets", 4), ("first_wn", 0.465), ("first_wp", 0.655)))]


def test_widths_written_to_more_digits_are_equal(case):
    case.set_entry(INV, "n10", wn="0.4650000", wp="8.250000e-01", source_tabs="-", nfets="-")
    passes(case.run())


def test_sizing_file_that_differs_fails(case):
    case.replace("sizing.toml", "wp = 0.825\ngate_contacts", "wp = 0.83\ngate_contacts")
    completed = case.run()
    assert failed(completed) == [f"widedrive__inv_8 n10 entry: wp 0.825 where {case.path('sizing.toml')} has 0.83"]


def test_no_chosen_candidate_fails(case):
    case.set_entry(INV, "n10", verdict="kept")
    completed = case.run()
    assert completed.returncode == 1
    assert failed(completed) == [f"widedrive__inv_8: 0 candidates are chosen in {case.path('sizing_candidates.tsv')}, "
                                 "not one"]

    # the other cell is still compared
    assert len(comparisons(completed)) == 8
    assert completed.stdout.splitlines()[-1] == "sizing_liberty: 9 comparisons, 1 failure"


def test_two_chosen_candidates_fail(case):
    case.set_entry(INV, "n11", verdict="chosen")
    completed = case.run()
    assert completed.returncode == 1
    path = case.path("sizing_candidates.tsv")
    assert failed(completed) == [f"widedrive__inv_8: 2 candidates are chosen in {path}, not one n10 ({path}:3) "
                                 f"n11 ({path}:4)"]


def test_cell_that_the_study_did_not_size_fails(case):
    case.replace("sizing.toml", "[widedrive__buf_8]",
                 '[widedrive__clkinv_16]\nfingers = 16\nwn = 0.42\nwp = 1.165\ngate_contacts = "both"\n'
                 'strap = "met1"\n\n[widedrive__buf_8]')
    completed = case.run()
    assert failed(completed) == [f"widedrive__clkinv_16: the study did not size this cell "
                                 f"({case.path('sizing_candidates.tsv')} has no row of it)"]


def test_chosen_candidate_of_a_cell_outside_the_sizing_file_fails(case):
    text = case.path("sizing.toml").read_text()
    case.path("sizing.toml").write_text(text[:text.index("[widedrive__buf_8]")])
    completed = case.run()
    assert completed.returncode == 1
    assert failed(completed) == [f"widedrive__buf_8: a candidate is chosen in {case.path('sizing_candidates.tsv')}, "
                                 f"and {case.path('sizing.toml')} has no entry for the cell"]


def test_unknown_key_of_the_sizing_file_stops(case):
    case.replace("sizing.toml", "strap = \"met1\"\n", "strap = \"met1\"\nfolds = 2\n")
    stops(case.run(), "widedrive__inv_8: key folds is not one this check compares")


# rows of the study

def test_no_row_at_the_middle_grid_point_fails(case):
    load = cases.figure(INV.loads[cases.MIDDLE])
    case.drop_rows("sizing.tsv", lambda row: row["cell"] == INV.name and row["candidate"] == "n10"
                   and row["netlist"] == "extracted" and row["load_pf"] == load)
    completed = case.run()
    assert completed.returncode == 1
    assert failed(completed) == ["widedrive__inv_8 n10: 0 extracted rows at the Liberty's middle grid point "
                                 "(122.474 ps and 0.0227538 pF), not one"]


def test_grid_point_off_by_more_than_a_millionth_is_not_found(case):
    case.set_figures(INV, cases.MIDDLE, transition_ps="122.4745")
    completed = case.run()
    assert "0 extracted rows at the Liberty's middle grid point" in failed(completed)[0]


def test_two_rows_at_the_middle_grid_point_fail(case):
    first, header, rows = case.rows("sizing.tsv")
    row = next(row for row in rows if is_row(row, BUF, cases.MIDDLE))
    case.write_rows("sizing.tsv", first, header, rows + [row])
    completed = case.run()
    assert failed(completed) == ["widedrive__buf_8 f4: 2 extracted rows at the Liberty's middle grid point "
                                 "(223.607 ps and 0.0276739 pF), not one"]


def test_lightest_load_that_is_not_the_liberty_s_fails(case):
    case.drop_rows("sizing.tsv", lambda row: row["cell"] == INV.name and row["candidate"] == "n10"
                   and row["load_pf"] == "0.0005")
    completed = case.run()
    assert failed(completed) == ["widedrive__inv_8 n10: the lightest load of the study at 122.474 ps is "
                                 "0.00178511 pF, and the Liberty's is 0.0005 pF"]


def test_chosen_candidate_without_extracted_rows_fails(case):
    case.drop_rows("sizing.tsv", lambda row: row["cell"] == INV.name and row["candidate"] == "n10"
                   and row["netlist"] == "extracted")
    completed = case.run()
    assert failed(completed) == [f"widedrive__inv_8 n10: {case.path('sizing.tsv')} has no extracted rows of the "
                                 "candidate"]


# unreadable input

@pytest.mark.parametrize("name", FILES)
def test_missing_file_stops(case, name):
    case.path(name).unlink()
    stops(case.run(), str(case.path(name)), "No such file")


@pytest.mark.parametrize("name, column", [
    ("sizing.tsv", "netlist"), ("sizing.tsv", "tplh_ps"), ("sizing.tsv", "cin_ramp_fall_ff"),
    ("sizing.tsv", "energy_fall_fj"), ("sizing_candidates.tsv", "verdict"), ("sizing_candidates.tsv", "first_nfets"),
    ("sizing_candidates.tsv", "source_tabs"),
])
def test_missing_column_stops(case, name, column):
    first, header, rows = case.rows(name)
    case.write_rows(name, first, [other for other in header if other != column], rows)
    stops(case.run(), f"{case.path(name)}: no column {column}")


@pytest.mark.parametrize("text", ["7.4e-x", "nan", "inf", "-", "", "1_0", "0x10"])
def test_garbled_figure_stops(case, text):
    case.set_figures(BUF, 5, netlist="schematic", energy_rise_fj=text)
    stops(case.run(), f"{case.path('sizing.tsv')}:", f"energy_rise_fj {text!r} is not a number")


@pytest.mark.parametrize("column, text, says", [
    ("wn", "0.4.65", "is not a number"), ("fingers", "10.5", "is not a whole number of fingers"),
    ("first_wp", "x", "is not a number"), ("nfets", "0", "is not a whole number of fingers"),
])
def test_garbled_entry_stops(case, column, text, says):
    case.set_entry(BUF, "f4", **{column: text})
    stops(case.run(), f"{case.path('sizing_candidates.tsv')}:6: {column} {text!r} {says}")


@pytest.mark.parametrize("old, new, says", [
    ("wn = 0.465", 'wn = "0.465"', "wn '0.465' is not a number"),
    ("fingers = 10", "fingers = 10.0", "fingers 10.0 is not a whole number of fingers"),
    ("fingers = 10", "fingers = ", "cannot read"),
    ('strap = "met1"', "strap = 1", "strap 1 is not a word"),
])
def test_garbled_sizing_file_stops(case, old, new, says):
    case.replace("sizing.toml", old, new)
    stops(case.run(), str(case.path("sizing.toml")), says)


def test_row_with_an_extra_field_stops(case):
    case.replace("sizing.tsv", "\tkit\t", "\tkit\t\t")
    stops(case.run(), f"{case.path('sizing.tsv')}:", "17 fields, the header has 16")


def test_blank_line_stops(case):
    case.path("sizing_candidates.tsv").write_text(case.path("sizing_candidates.tsv").read_text() + "\n")
    stops(case.run(), f"{case.path('sizing_candidates.tsv')}:10: 1 fields, the header has 20")


def test_unknown_netlist_stops(case):
    case.replace("sizing.tsv", "\tschematic\t", "\tlayout\t")
    stops(case.run(), "netlist 'layout' is neither extracted nor schematic")


def test_unknown_verdict_stops(case):
    case.set_entry(INV, "n11", verdict="best")
    stops(case.run(), "verdict 'best' is not one of chosen, kept, refused, failed, reference")


def test_table_without_its_first_line_stops(case):
    case.replace("sizing_candidates.tsv", "# written by", "# from")
    stops(case.run(), "the first line does not name the command that wrote the table")


# Liberty

@pytest.mark.parametrize("old, new, says", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is '1ps', and this check reads '1ns'"),
    ('    time_unit : "1ns";\n', "", "the library has no time_unit"),
    ('voltage_unit : "1V"', 'voltage_unit : "1mV"', "voltage_unit is '1mV'"),
    ('current_unit : "1mA"', 'current_unit : "1uA"', "current_unit is '1uA'"),
    ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "ff")',
     "capacitive_load_unit is not (1, pf)"),
    ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1000, "ff")',
     "capacitive_load_unit is not (1, pf)"),
])
def test_wrong_unit_stops(case, old, new, says):
    case.replace("small.lib", old, new)
    stops(case.run(), says)


def test_garbled_liberty_stops(case):
    text = case.path("small.lib").read_text()
    case.path("small.lib").write_text(text[:text.index('    cell ("widedrive__buf_8")')])
    stops(case.run(), "the file ends inside a statement")


def liberty_fault(case, old, new):
    case.replace("small.lib", old, new)
    completed = case.run()
    assert completed.returncode == 1
    return failed(completed)


def test_missing_cell_fails(case):
    faults = liberty_fault(case, 'cell ("widedrive__buf_8")', 'cell ("widedrive__buf_4")')
    assert faults == [f"widedrive__buf_8 f4: {case.path('small.lib')}: cell widedrive__buf_8: the Liberty has 0 cells "
                      "of this name, not one"]


@pytest.mark.parametrize("kind", ["cell_fall", "rise_transition", "fall_power"])
def test_missing_table_fails(case, kind):
    faults = liberty_fault(case, f"{kind} (", f"other_{kind} (")
    assert len(faults) == 1 and faults[0].startswith("widedrive__inv_8 n10: ")
    assert f"has 0 groups {kind}, not one" in faults[0]


def test_missing_pin_capacitance_fails(case):
    faults = liberty_fault(case, "rise_capacitance :", "rise_cap :")
    assert "has no rise_capacitance" in faults[0]


def test_second_timing_arc_fails(case):
    faults = liberty_fault(case, "            timing () {", "            timing () {\n            }\n"
                           "            timing () {")
    assert "widedrive__inv_8: 2 timing arcs, not one" in faults[0]


def test_arc_from_another_pin_fails(case):
    faults = liberty_fault(case, '                related_pin : "A";\n                cell_rise',
                           '                related_pin : "B";\n                cell_rise')
    assert "the timing arc is not from A to an output pin" in faults[0]


def test_table_on_another_grid_fails(case):
    # the inverter's first table is its rise_power
    faults = liberty_fault(case, "0.0227538000, 0.0812360000", "0.0227539000, 0.0812360000")
    assert "index_2 of rise_power is not that of cell_rise" in faults[0]
