#!/usr/bin/env python3
"""Checks each cell's Magic view against its GDS, by a GDS that Magic writes from the view."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "mag_to_gds.tcl"

# Every layer that either file holds is compared, none is left out. Shapes are compared
# by XOR with no tolerance: the drawn layers, the implants, npc, lvtn, hvtp, nwell,
# areaid.standardc, prBoundary (Magic writes it from FIXED_BBOX) and the pin shapes.
# Texts are compared by layer, name and place, both ways.
NAMES = {
    (64, 20): "nwell", (64, 5): "nwell.label", (64, 16): "nwell.pin", (64, 59): "pwell.label",
    (122, 16): "pwell.pin", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly", (66, 44): "licon1",
    (95, 20): "npc", (67, 20): "li1", (67, 5): "li1.label", (67, 16): "li1.pin", (67, 44): "mcon",
    (68, 20): "met1", (68, 5): "met1.label", (68, 16): "met1.pin", (93, 44): "nsdm", (94, 20): "psdm",
    (125, 44): "lvtn", (78, 44): "hvtp", (81, 4): "areaid.standardc", (235, 4): "prBoundary",
}

# What Magic may print while it reads a good view and writes its GDS. Magic 8.3 prints the
# mask-hint line for every MASKHINTS property, the kit's own cells included.
EXPECTED = [
    re.compile(r"Cell (\S+) read from .*"),
    re.compile(r"Mask-hint property number of values is not divisible by four\.  Truncated\."),
    re.compile(r"\s*Generating output for cell (\S+)"),
]


class Failure(Exception):
    pass


def layer_name(key):
    name = NAMES.get(key)
    return f"{key[0]}/{key[1]}" + (f" ({name})" if name else "")


def um(value, dbu):
    return f"{value * dbu:.3f}"


def run_magic(mag, gds, log, timeout):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    command = [os.environ.get("MAGIC", "magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    environment = dict(os.environ, PDK_ROOT=pdk_root, WD_MAG=str(mag), WD_GDS=str(gds))
    try:
        completed = subprocess.run(command, env=environment, cwd=log.parent, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise Failure(f"Magic did not finish within {timeout} s")
    except OSError as error:
        raise Failure(f"cannot run Magic: {error}")
    log.write_text(completed.stdout)
    if completed.returncode != 0:
        raise Failure(f"Magic exited with status {completed.returncode} (log {log})")
    return completed.stdout.splitlines()


def check_magic_output(lines, cell, log):
    marks = [number for number, line in enumerate(lines) if line.startswith("mag_to_gds:")]
    if "mag_to_gds: exit 0" not in lines or len(marks) != 3:
        reason = lines[marks[-2]] if len(marks) > 1 else "Magic stopped before it finished"
        raise Failure(f"Magic wrote no GDS: {reason} (log {log})")
    first, last = marks[0], marks[1]
    for line in lines[first + 1:last]:
        match = next((pattern.fullmatch(line) for pattern in EXPECTED if pattern.fullmatch(line)), None)
        if match is None or (match.groups() and match.group(1) != cell):
            raise Failure(f"Magic said: {line.strip()} (log {log})")


def read_layout(path, cell, what):
    if not path.is_file():
        raise Failure(f"{what} {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"cannot read {what} {path}: {error}")
    top = layout.cell(cell)
    if top is None:
        raise Failure(f"{what} {path} has no cell {cell}")
    if top.bbox().empty():
        raise Failure(f"{what} {path} holds an empty {cell}")
    return layout, top


def contents(layout, top, scale):
    """Merged shapes and texts of each (layer, datatype), in a common database unit."""
    transform = db.ICplxTrans(scale)
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index)).transformed(transform)
        region.merge()
        texts = []
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans()).transformed(transform)
                texts.append((text.string, text.x, text.y))
            shapes.next()
        if not region.is_empty() or texts:
            result[(info.layer, info.datatype)] = (region, sorted(texts))
    return result


def common_scales(ours, magic):
    """Integer scales that bring both layouts to the finer database unit."""
    fine = min(ours.dbu, magic.dbu)
    scales = []
    for layout in (ours, magic):
        ratio = layout.dbu / fine
        if abs(ratio - round(ratio)) > 1e-9:
            raise Failure(f"database units {ours.dbu} and {magic.dbu} um have no common grid")
        scales.append(round(ratio))
    return scales, fine


def first_place(region):
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))
    return boxes[0]


def compare_shapes(key, ours, magic, dbu):
    only_ours, only_magic = ours - magic, magic - ours
    if only_ours.is_empty() and only_magic.is_empty():
        return
    difference, side = (only_ours, "our GDS") if not only_ours.is_empty() else (only_magic, "Magic's GDS")
    box = first_place(difference)
    whole = "the layer is" if (magic if side == "our GDS" else ours).is_empty() else "a difference is"
    place = f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) um"
    size = f"{um(box.width(), dbu)} x {um(box.height(), dbu)} um"
    raise Failure(f"layer {layer_name(key)}: {whole} only in {side} at {place}, {size}")


def compare_texts(key, ours, magic, dbu):
    for name, x, y in ours:
        if (name, x, y) not in magic:
            raise Failure(f"layer {layer_name(key)}: text {name} at ({um(x, dbu)}, {um(y, dbu)}) um "
                          f"is not in Magic's GDS")
    for name, x, y in magic:
        if (name, x, y) not in ours:
            raise Failure(f"layer {layer_name(key)}: text {name} at ({um(x, dbu)}, {um(y, dbu)}) um "
                          f"is only in Magic's GDS")


def compare(ours_path, magic_path, cell):
    ours_layout, ours_top = read_layout(ours_path, cell, "GDS")
    magic_layout, magic_top = read_layout(magic_path, cell, "Magic's GDS")
    (ours_scale, magic_scale), dbu = common_scales(ours_layout, magic_layout)
    ours = contents(ours_layout, ours_top, ours_scale)
    magic = contents(magic_layout, magic_top, magic_scale)
    empty = (db.Region(), [])
    keys = sorted(set(ours) | set(magic))
    for key in keys:
        compare_shapes(key, ours.get(key, empty)[0], magic.get(key, empty)[0], dbu)
    for key in keys:
        compare_texts(key, ours.get(key, empty)[1], magic.get(key, empty)[1], dbu)
    return len(keys)


def check(cell, arguments):
    mag = arguments.mag / f"{cell}.mag"
    gds = arguments.gds / f"{cell}.gds"
    run = arguments.run / cell
    if not mag.is_file():
        raise Failure(f"{mag} does not exist")
    if not gds.is_file():
        raise Failure(f"{gds} does not exist")
    run.mkdir(parents=True, exist_ok=True)
    written = run / f"{cell}.gds"
    written.unlink(missing_ok=True)
    log = run / "magic.log"
    lines = run_magic(mag.resolve(), written.resolve(), log, arguments.timeout)
    check_magic_output(lines, cell, log)
    return compare(gds, written, cell)


def main():
    parser = argparse.ArgumentParser(description="XOR of each cell's .mag, written to GDS by Magic, with its GDS")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--mag", type=Path, default=ROOT / "views/mag", help="folder of CELL.mag")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds", help="folder of CELL.gds")
    parser.add_argument("--run", type=Path, default=ROOT / "build/check_mag", help="folder for Magic's GDS")
    parser.add_argument("--timeout", type=float, default=120.0, help="seconds Magic may take per cell")
    arguments = parser.parse_args()

    failed = 0
    for cell in arguments.cells:
        try:
            layers = check(cell, arguments)
            print(f"check_mag {cell}: PASS, {layers} layers equal")
        except Failure as failure:
            print(f"check_mag {cell}: FAIL, {failure}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
