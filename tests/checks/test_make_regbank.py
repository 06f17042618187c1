import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WRITER = ROOT / "block" / "make_regbank.py"
sys.path.insert(0, str(ROOT / "block"))
import make_regbank  # noqa: E402

CENTRAL = ["widedrive__inv_8", "widedrive__buf_8", "widedrive__clkbuf_16", "widedrive__clkinv_16"]


def run(tmp_path, *args):
    out = tmp_path / "rtl"
    result = subprocess.run([sys.executable, str(WRITER), "--out", str(out), *args],
                            capture_output=True, text=True, cwd=ROOT)
    return result, out


def instances(verilog):
    return re.findall(r"^  (\w+) (u_\w+) \(", verilog, re.M)


def test_central_cells_each_instantiated(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL))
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
    rows = bank.pairs()
    assert {(diagonal, flip) for _, _, diagonal, flip in rows} == set(make_regbank.PAIR_KINDS)
    cell_of = {instance.name: instance.cell for instance in bank.instances}
    assert {cell_of[name] for row in rows for name in row[:2]} == set(CENTRAL)
    names = [name for row in rows for name in row[:2]]
    assert len(names) == len(set(names))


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
    bank = make_regbank.Bank(list(make_regbank.KNOWN))
    assert {instance.cell for instance in bank.instances} == set(make_regbank.KNOWN)
    rows = bank.pairs()
    cell_of = {instance.name: instance.cell for instance in bank.instances}
    assert {cell_of[name] for row in rows for name in row[:2]} == set(make_regbank.KNOWN)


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
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL))
    assert result.returncode == 0, result.stderr
    output = simulate(tmp_path, out)
    assert "regbank: PASS" in output, output


def test_bank_with_a_wrong_clear_polarity_fails(tmp_path):
    result, out = run(tmp_path, "--cells", ",".join(CENTRAL))
    assert result.returncode == 0, result.stderr
    rtl = out / "widedrive_regbank.v"
    rtl.write_text(rtl.read_text().replace("(clr1_0 == 1'b0)", "(clr1_0 == 1'b1)"))
    output = simulate(tmp_path, out)
    assert "regbank: FAIL" in output, output
