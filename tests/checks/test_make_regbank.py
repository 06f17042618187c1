import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
WRITER = ROOT / "block" / "make_regbank.py"
sys.path.insert(0, str(ROOT / "block"))
import make_regbank  # noqa: E402

CENTRAL = ["widedrive__inv_8", "widedrive__buf_8", "widedrive__clkbuf_16", "widedrive__clkinv_16"]
ELEVEN = list(make_regbank.KNOWN)
VIEWS_LEF = ROOT / "views" / "lef"
CASES = ROOT / "tests" / "cases" / "regbank"
PLAN_LEF = CASES / "plan"


def run(tmp_path, *args):
    out = tmp_path / "rtl"
    result = subprocess.run([sys.executable, str(WRITER), "--out", str(out), *args],
                            capture_output=True, text=True, cwd=ROOT)
    return result, out


def instances(verilog):
    return re.findall(r"^  (\w+) (u_\w+) \(", verilog, re.M)


def lef_folder(tmp_path, case=None, leave_out=None):
    """The plan's made-up LEF in a folder of the test's own, with one case's files over them."""
    folder = tmp_path / "lef"
    shutil.copytree(PLAN_LEF, folder)
    if case:
        for path in (CASES / case).glob("*.lef"):
            shutil.copy(path, folder / path.name)
    if leave_out:
        (folder / f"{leave_out}.lef").unlink()
    return folder


def written_pairs(out):
    """The rows of pairs.tsv with the cell of each instance, from the RTL beside it."""
    cell_of = {name: cell for cell, name in instances((out / "widedrive_regbank.v").read_text())}
    rows = [line.split("\t") for line in (out / "pairs.tsv").read_text().splitlines() if not line.startswith("#")]
    return [(cell_of[left], cell_of[right], diagonal, flip) for left, right, diagonal, flip in rows]


def check_pairs(bank, rows, sites):
    assert {(diagonal, flip) for _, _, diagonal, flip in rows} == set(make_regbank.PAIR_KINDS)
    cell_of = {instance.name: instance.cell for instance in bank.instances}
    assert {cell_of[name] for row in rows for name in row[:2]} == set(bank.cells)
    names = [name for row in rows for name in row[:2]]
    assert len(names) == len(set(names))
    for left, right, _, _ in rows:
        assert sites[cell_of[left]] + sites[cell_of[right]] <= make_regbank.PAIR_SITES


def partner(bank, rows, cell):
    cell_of = {instance.name: instance.cell for instance in bank.instances}
    partners = [cell_of[right] if cell_of[left] == cell else cell_of[left]
                for left, right, _, _ in rows if cell in (cell_of[left], cell_of[right])]
    assert len(partners) == 1, partners
    return partners[0]


def test_central_cells_each_instantiated(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL), "--lef", str(VIEWS_LEF))
    assert result.returncode == 0, result.stderr
    verilog = (out / "widedrive_regbank.v").read_text()
    assert verilog.startswith("// Written by block/make_regbank.py")
    used = {cell for cell, _ in instances(verilog)}
    assert used == set(CENTRAL)
    assert (out / "cells.txt").read_text().split() == sorted(CENTRAL)
    assert len(re.findall(r"always @\(posedge", verilog)) == 256


def test_configured_list_is_read(tmp_path):
    result, out = run(tmp_path, "--config", "signoff/widedrive.toml")
    assert result.returncode == 0, result.stderr
    assert "signoff/widedrive.toml" in (out / "widedrive_regbank.v").read_text().splitlines()[0]


def test_clock_tree_of_central_cells():
    bank = make_regbank.Bank(CENTRAL)
    assert bank.clock_levels == ["widedrive__clkbuf_16", "widedrive__clkinv_16", "widedrive__clkinv_16"]
    assert len(bank.clock_leaves) == 4
    assert len(bank.clear_leaves) == make_regbank.CLEAR_BRANCHES == 8
    assert not bank.clock_inverted


def test_pairs_hold_every_kind_and_cell():
    bank = make_regbank.Bank(CENTRAL)
    sites = make_regbank.read_sites(VIEWS_LEF, CENTRAL)
    check_pairs(bank, bank.pairs(sites), sites)


def test_unknown_cell_stops_and_writes_nothing(tmp_path):
    result, out = run(tmp_path, "--cells", "widedrive__inv_8,widedrive__nand2_1")
    assert result.returncode == 1
    assert "unknown cell widedrive__nand2_1" in result.stderr
    assert "nothing written" in result.stderr
    assert not out.exists()


def test_empty_list_stops_and_writes_nothing(tmp_path):
    result, out = run(tmp_path, "--cells", "")
    assert result.returncode == 1
    assert "the cell list is empty" in result.stderr
    assert not out.exists()


def test_empty_configured_list_stops(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text("[library]\ncells = []\n")
    result, out = run(tmp_path, "--config", str(config))
    assert result.returncode == 1
    assert "the cell list is empty" in result.stderr
    assert not out.exists()


def test_garbled_config_stops(tmp_path):
    config = tmp_path / "garbled.toml"
    config.write_text("[library\ncells = [\n")
    result, out = run(tmp_path, "--config", str(config))
    assert result.returncode == 1
    assert not out.exists()


def test_clock_needs_a_clock_buffer(tmp_path):
    result, out = run(tmp_path, "--cells", "widedrive__inv_8,widedrive__clkinv_16")
    assert result.returncode == 1
    assert "clock tree needs" in result.stderr
    assert not out.exists()


def test_enables_need_a_buffer_or_inverter(tmp_path):
    result, out = run(tmp_path, "--cells", "widedrive__clkbuf_16,widedrive__clkinv_16")
    assert result.returncode == 1
    assert "enables and the clear need" in result.stderr
    assert not out.exists()


def test_repeated_cell_stops(tmp_path):
    result, out = run(tmp_path, "--cells", "widedrive__inv_8,widedrive__clkbuf_16,widedrive__inv_8")
    assert result.returncode == 1
    assert "listed twice" in result.stderr


def test_kit_block_puts_kit_cells_in_our_places(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL), "--kit")
    assert result.returncode == 0, result.stderr
    ours = instances(make_regbank.Bank(CENTRAL).verilog("x"))
    kit = instances((out / "widedrive_regbank.v").read_text())
    assert [name for _, name in kit] == [name for _, name in ours]
    assert all(cell == make_regbank.KIT[ours_cell] for (cell, _), (ours_cell, _) in zip(kit, ours))


def test_every_specified_cell_is_placed():
    bank = make_regbank.Bank(ELEVEN)
    assert {instance.cell for instance in bank.instances} == set(ELEVEN)
    sites = make_regbank.read_sites(PLAN_LEF, ELEVEN)
    check_pairs(bank, bank.pairs(sites), sites)


# widths of the corner pairs

def test_widths_of_the_plan_are_read():
    sites = make_regbank.read_sites(PLAN_LEF, ELEVEN)
    assert sites["widedrive__inv_4"] == 4
    assert sites["widedrive__inv_24"] == 18
    assert sites["widedrive__clkinv_16"] == 11
    assert make_regbank.read_sites(VIEWS_LEF, CENTRAL) == {
        "widedrive__inv_8": 6, "widedrive__buf_8": 9, "widedrive__clkbuf_16": 12, "widedrive__clkinv_16": 11}


def test_eleven_cells_pair_wide_with_narrow(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(ELEVEN), "--lef", str(PLAN_LEF))
    assert result.returncode == 0, result.stderr
    sites = make_regbank.read_sites(PLAN_LEF, ELEVEN)
    rows = written_pairs(out)
    assert {cell for row in rows for cell in row[:2]} == set(ELEVEN)
    assert {(diagonal, flip) for _, _, diagonal, flip in rows} == set(make_regbank.PAIR_KINDS)
    assert max(sites[left] + sites[right] for left, right, _, _ in rows) <= make_regbank.PAIR_SITES
    bank = make_regbank.Bank(ELEVEN)
    rows = bank.pairs(sites)
    check_pairs(bank, rows, sites)
    assert sites[partner(bank, rows, "widedrive__inv_24")] == 4
    assert sites[partner(bank, rows, "widedrive__clkbuf_24")] == 4


@pytest.mark.parametrize("inv_24", [16, 17, 18])
@pytest.mark.parametrize("buf_16", [15, 16])
def test_eleven_cells_fit_across_the_plans_ranges(inv_24, buf_16):
    sites = make_regbank.read_sites(PLAN_LEF, ELEVEN)
    sites.update({"widedrive__inv_24": inv_24, "widedrive__buf_16": buf_16})
    bank = make_regbank.Bank(ELEVEN)
    rows = bank.pairs(sites)
    check_pairs(bank, rows, sites)
    assert partner(bank, rows, "widedrive__inv_24") in ("widedrive__inv_4", "widedrive__buf_4")


@pytest.mark.parametrize("inv_4, buf_4, narrowest", [(4, 5, "widedrive__inv_4"), (5, 4, "widedrive__buf_4")])
def test_widest_cell_takes_the_narrowest(inv_4, buf_4, narrowest):
    sites = make_regbank.read_sites(PLAN_LEF, ELEVEN)
    sites.update({"widedrive__inv_4": inv_4, "widedrive__buf_4": buf_4, "widedrive__inv_24": 19})
    bank = make_regbank.Bank(ELEVEN)
    rows = bank.pairs(sites)
    check_pairs(bank, rows, sites)
    assert partner(bank, rows, "widedrive__inv_24") == narrowest


@pytest.mark.parametrize("widths, widest, narrowest", [
    ((12, 11, 9, 6), "widedrive__clkbuf_16", "widedrive__inv_8"),
    ((12, 11, 6, 9), "widedrive__clkbuf_16", "widedrive__buf_8"),
    ((11, 12, 9, 6), "widedrive__clkinv_16", "widedrive__inv_8"),
    ((11, 12, 6, 9), "widedrive__clkinv_16", "widedrive__buf_8"),
])
def test_central_widest_takes_the_narrowest(widths, widest, narrowest):
    sites = dict(zip(["widedrive__clkbuf_16", "widedrive__clkinv_16", "widedrive__buf_8", "widedrive__inv_8"], widths))
    bank = make_regbank.Bank(CENTRAL)
    rows = bank.pairs(sites)
    check_pairs(bank, rows, sites)
    assert partner(bank, rows, widest) == narrowest


def test_odd_cell_count_pairs_every_cell():
    cells = ["widedrive__clkbuf_16", "widedrive__buf_8", "widedrive__inv_8"]
    sites = {"widedrive__clkbuf_16": 12, "widedrive__buf_8": 9, "widedrive__inv_8": 6}
    bank = make_regbank.Bank(cells)
    check_pairs(bank, bank.pairs(sites), sites)


def test_pair_of_29_sites_is_taken(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL), "--lef", str(lef_folder(tmp_path, "sites_29")))
    assert result.returncode == 0, result.stderr
    rows = written_pairs(out)
    assert ("widedrive__clkbuf_16", "widedrive__inv_8") == rows[0][:2]


def test_pair_of_30_sites_is_refused(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL), "--lef", str(lef_folder(tmp_path, "sites_30")))
    assert result.returncode == 1
    assert ("widedrive__clkbuf_16 (24 sites) and widedrive__inv_8 (6 sites) make a corner pair of 30 sites, "
            "but a pair must fit the 29 sites (13.34 um) between two tap columns; nothing written") in result.stderr
    assert not out.exists()


def test_widened_copy_is_paired_from_its_own_widths(tmp_path):
    folder = lef_folder(tmp_path)
    shutil.copy(VIEWS_LEF / "widedrive_site.lef", folder)
    wide = tmp_path / "wide"
    subprocess.run([sys.executable, str(ROOT / "block" / "widen_lef.py"), "--lef", str(folder),
                    "--cell", "widedrive__clkinv_16", "--sites", "2", "--out", str(wide)], check=True)
    assert make_regbank.read_sites(wide, ["widedrive__clkinv_16"]) == {"widedrive__clkinv_16": 13}
    result, out = run(tmp_path, "--cells", ",".join(ELEVEN), "--lef", str(wide))
    assert result.returncode == 0, result.stderr
    sites = make_regbank.read_sites(wide, ELEVEN)
    assert max(sites[left] + sites[right] for left, right, _, _ in written_pairs(out)) <= make_regbank.PAIR_SITES


@pytest.mark.parametrize("case, leave_out, message", [
    (None, "widedrive__inv_8", "lef/widedrive__inv_8.lef: no LEF of widedrive__inv_8"),
    ("no_size", None, "lef/widedrive__inv_8.lef: MACRO widedrive__inv_8 has no SIZE"),
    ("other_macro", None, "lef/widedrive__inv_8.lef: no MACRO widedrive__inv_8"),
    ("garbled_size", None, "lef/widedrive__inv_8.lef line 10: garbled SIZE of widedrive__inv_8 ('SIZE 2.76O BY 5.440 ;')"),
    ("part_site", None, "lef/widedrive__inv_8.lef line 10: widedrive__inv_8 is 2.800 um wide, not a whole number of 0.46 um sites"),
])
def test_width_that_cannot_be_read_stops_and_writes_nothing(tmp_path, case, leave_out, message):
    folder = lef_folder(tmp_path, case, leave_out)
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL), "--lef", str(folder))
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stderr.rstrip().endswith("nothing written")
    assert not out.exists()


def test_refused_plan_leaves_no_file(tmp_path):
    out = tmp_path / "rtl"
    out.mkdir()
    result, _ = run(tmp_path, "--cells", ",".join(CENTRAL), "--lef", str(lef_folder(tmp_path, "sites_30")))
    assert result.returncode == 1
    assert list(out.iterdir()) == []


def test_kit_block_needs_no_widths(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL), "--kit", "--lef", str(tmp_path / "nothing"))
    assert result.returncode == 0, result.stderr
    assert [line for line in (out / "pairs.tsv").read_text().splitlines() if not line.startswith("#")] == []


def test_kit_block_puts_its_16_in_the_places_of_our_24(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(ELEVEN), "--kit")
    assert result.returncode == 0, result.stderr
    kit = {name: cell for cell, name in instances((out / "widedrive_regbank.v").read_text())}
    ours = {name: cell for cell, name in instances(make_regbank.Bank(ELEVEN).verilog("x"))}
    assert {ours[name] for name in ours if kit[name] == "sky130_fd_sc_hd__inv_16"} == {
        "widedrive__inv_16", "widedrive__inv_24"}
    assert {ours[name] for name in ours if kit[name] == "sky130_fd_sc_hd__clkbuf_16"} == {
        "widedrive__clkbuf_16", "widedrive__clkbuf_24"}
    listed = (out / "cells.txt").read_text().split()
    assert "sky130_fd_sc_hd__inv_16" in listed and "sky130_fd_sc_hd__clkbuf_16" in listed
    assert not any(cell.endswith("_24") for cell in listed)


def test_polarity_of_enables_and_clear():
    verilog = make_regbank.Bank(CENTRAL).verilog("x")
    # word 0 through buf_8 is asserted high, word 1 through inv_8 low; the clear leaves inv_8
    assert "(clr1_0 == 1'b0) ? 1'b0 : (we_0 == 1'b1) ? wdata[0]" in verilog
    assert "(we_1 == 1'b0) ? wdata[0]" in verilog


def simulate(tmp_path, out):
    cells = [ROOT / "views" / "verilog" / f"{cell}.v" for cell in (out / "cells.txt").read_text().split()]
    binary = tmp_path / "regbank.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests" / "cases" / "regbank" / "regbank_tb.v"),
                    str(out / "widedrive_regbank.v"), *map(str, cells)], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120).stdout


def test_bank_writes_reads_and_clears(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL), "--lef", str(VIEWS_LEF))
    assert result.returncode == 0, result.stderr
    output = simulate(tmp_path, out)
    assert "regbank: PASS" in output, output


def test_bank_with_a_wrong_clear_polarity_fails(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL), "--lef", str(VIEWS_LEF))
    assert result.returncode == 0, result.stderr
    rtl = out / "widedrive_regbank.v"
    rtl.write_text(rtl.read_text().replace("(clr1_0 == 1'b0)", "(clr1_0 == 1'b1)"))
    output = simulate(tmp_path, out)
    assert "regbank: FAIL" in output, output
