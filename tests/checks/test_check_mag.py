"""Tests of tools/check_mag.py, which XORs Magic's GDS of each .mag view with our GDS."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "check_mag.py"
CASES = ROOT / "tests" / "cases" / "mag"
GENERATOR = ROOT / "build" / "cmake" / "widedrive"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CELL = "widedrive__inv_8"
VIEW = ROOT / "views" / "mag" / f"{CELL}.mag"


def run(mag, gds, run_folder, *options):
    return subprocess.run(
        [KLAYOUT_PYTHON, str(TOOL), CELL, "--mag", str(mag), "--gds", str(gds), "--run", str(run_folder), *options],
        capture_output=True, text=True, timeout=300)


def verdict(completed):
    lines = completed.stdout.splitlines()
    assert len(lines) == 1, completed.stdout + completed.stderr
    return lines[0]


@pytest.fixture(scope="module")
def fresh_gds(tmp_path_factory):
    """A GDS folder written by the generator from the committed sizing file."""
    if not GENERATOR.is_file():
        pytest.fail(f"{GENERATOR} is missing; `make generator` builds it")
    root = tmp_path_factory.mktemp("fresh")
    subprocess.run([str(GENERATOR), "build", "--root", str(root), "--views", str(root / "views"), CELL],
                   cwd=ROOT, check=True, capture_output=True, timeout=120)
    return root / "build" / "gds"


def view_folder(tmp_path, text):
    folder = tmp_path / "mag"
    folder.mkdir()
    (folder / f"{CELL}.mag").write_text(text)
    return folder


def edited_gds(fresh_gds, tmp_path, edit):
    """A copy of the fresh GDS folder after KLayout runs the given lines on the top cell."""
    gds = tmp_path / "gds"
    gds.mkdir()
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "top = layout.cell(sys.argv[3])\n" + edit + "layout.write(sys.argv[2])\n")
    subprocess.run([KLAYOUT_PYTHON, "-c", script, str(fresh_gds / f"{CELL}.gds"), str(gds / f"{CELL}.gds"), CELL],
                   check=True, timeout=60)
    return gds


def moved(text, section, number, dx):
    """The view with the given rectangle of a section moved right by dx units of 5 nm."""
    lines = text.splitlines(keepends=True)
    start = lines.index(f"<< {section} >>\n")
    index = start + 1 + number
    word, x0, y0, x1, y1 = lines[index].split()
    assert word == "rect"
    lines[index] = f"rect {int(x0) + dx} {y0} {int(x1) + dx} {y1}\n"
    return "".join(lines)


def test_committed_view_passes(fresh_gds, tmp_path):
    assert VIEW.read_text().startswith("magic\n# Written by widedrive build")
    completed = run(VIEW.parent, fresh_gds, tmp_path / "run")
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert verdict(completed) == f"check_mag {CELL}: PASS, 21 layers equal"
    assert (tmp_path / "run" / CELL / f"{CELL}.gds").is_file()


# The first mcon of the lower rail. Magic's contact carries its li1 along, so li1, the
# first layer in order, shows the gap it leaves.
def test_contact_moved_by_5_nm_fails(fresh_gds, tmp_path):
    folder = view_folder(tmp_path, moved(VIEW.read_text(), "viali", 0, 1))
    completed = run(folder, fresh_gds, tmp_path / "run")
    assert completed.returncode == 1
    assert verdict(completed) == (f"check_mag {CELL}: FAIL, layer 67/20 (li1): a difference is only in our GDS "
                                  "at (0.145, -0.085) um, 0.005 x 0.170 um")


def test_metal_moved_by_5_nm_fails(fresh_gds, tmp_path):
    folder = view_folder(tmp_path, moved(VIEW.read_text(), "metal1", 0, -1))
    completed = run(folder, fresh_gds, tmp_path / "run")
    assert completed.returncode == 1
    assert verdict(completed) == (f"check_mag {CELL}: FAIL, layer 68/20 (met1): a difference is only in our GDS "
                                  "at (2.755, -0.240) um, 0.005 x 0.155 um")


def test_missing_view_fails(fresh_gds, tmp_path):
    folder = tmp_path / "mag"
    folder.mkdir()
    completed = run(folder, fresh_gds, tmp_path / "run")
    assert completed.returncode == 1
    assert verdict(completed) == f"check_mag {CELL}: FAIL, {folder / CELL}.mag does not exist"


def test_garbled_view_fails(fresh_gds, tmp_path):
    folder = view_folder(tmp_path, (CASES / "garbled.mag").read_text())
    completed = run(folder, fresh_gds, tmp_path / "run")
    assert completed.returncode == 1
    assert f"FAIL, Magic said: File {CELL} contained format error" in verdict(completed)


def test_truncated_view_fails(fresh_gds, tmp_path):
    text = VIEW.read_text()
    folder = view_folder(tmp_path, text[: len(text) // 2])
    completed = run(folder, fresh_gds, tmp_path / "run")
    assert completed.returncode == 1
    assert "FAIL, Magic said:" in verdict(completed)


def test_view_of_another_technology_fails(fresh_gds, tmp_path):
    folder = view_folder(tmp_path, VIEW.read_text().replace("tech sky130A", "tech sky130B"))
    completed = run(folder, fresh_gds, tmp_path / "run")
    assert completed.returncode == 1
    assert "FAIL, Magic said:" in verdict(completed)


def test_layer_missing_from_view_fails(fresh_gds, tmp_path):
    gds = edited_gds(fresh_gds, tmp_path, "top.shapes(layout.layer(78, 44)).insert(db.Box(0, 1305, 2760, 4135))\n")
    completed = run(VIEW.parent, gds, tmp_path / "run")
    assert completed.returncode == 1
    assert verdict(completed) == (f"check_mag {CELL}: FAIL, layer 78/44 (hvtp): the layer is only in our GDS "
                                  "at (0.000, 1.305) um, 2.760 x 2.830 um")


def test_missing_gds_fails(tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    completed = run(VIEW.parent, gds, tmp_path / "run")
    assert completed.returncode == 1
    assert verdict(completed) == f"check_mag {CELL}: FAIL, {gds / CELL}.gds does not exist"


def test_magic_time_out_fails(fresh_gds, tmp_path):
    completed = run(VIEW.parent, fresh_gds, tmp_path / "run", "--timeout", "0.05")
    assert completed.returncode == 1
    assert verdict(completed) == f"check_mag {CELL}: FAIL, Magic did not finish within 0.05 s"


def test_magic_that_crashes_fails(fresh_gds, tmp_path):
    crash = tmp_path / "magic"
    crash.write_text("#!/bin/sh\nkill -SEGV $$\n")
    crash.chmod(0o755)
    completed = subprocess.run(
        [KLAYOUT_PYTHON, str(TOOL), CELL, "--gds", str(fresh_gds), "--run", str(tmp_path / "run")],
        capture_output=True, text=True, timeout=60, env=dict(os.environ, MAGIC=str(crash)))
    assert completed.returncode == 1
    assert "FAIL, Magic exited with status -11" in verdict(completed)


# Our VGND text of the lower rail moved 5 nm right in a copy of the GDS
def test_text_moved_by_5_nm_fails(fresh_gds, tmp_path):
    gds = edited_gds(fresh_gds, tmp_path, (
        "for shape in top.shapes(layout.layer(68, 5)).each():\n"
        "    if shape.text.y == 0:\n"
        "        shape.text = shape.text.moved(5, 0)\n"))
    completed = run(VIEW.parent, gds, tmp_path / "run")
    assert completed.returncode == 1
    assert verdict(completed) == (f"check_mag {CELL}: FAIL, layer 68/5 (met1.label): text VGND at (1.385, 0.000) um "
                                  "is not in Magic's GDS")


# A text in the view that our GDS lacks
def test_extra_text_fails(fresh_gds, tmp_path):
    text = VIEW.read_text().replace("<< properties >>\n", "rlabel metal1 s 46 300 46 300 0 VGND\n<< properties >>\n")
    completed = run(view_folder(tmp_path, text), fresh_gds, tmp_path / "run")
    assert completed.returncode == 1
    assert verdict(completed) == (f"check_mag {CELL}: FAIL, layer 68/5 (met1.label): text VGND at (0.230, 1.500) um "
                                  "is only in Magic's GDS")
