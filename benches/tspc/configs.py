"""signoff configurations for the TSPC bench's runs outside CI, with our cells and the kit's."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "widedrive.limits.toml"
OURS = ROOT / "signoff" / "widedrive.toml"
COMMAND = "/usr/bin/python3 benches/tspc/bench.py"


@dataclass(frozen=True)
class ClockCell:
    cell: str
    output: str
    inverting: bool


OUR_CELLS = (
    ClockCell("widedrive__clkbuf_16", "X", False),
    ClockCell("widedrive__clkinv_16", "Y", True),
)
KIT_CELLS = (
    ClockCell("sky130_fd_sc_hd__clkbuf_16", "X", False),
    ClockCell("sky130_fd_sc_hd__clkinv_16", "Y", True),
)


def corners(path=LIMITS):
    """The specification's corners, as the locked limits file gives them."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    found = limits.get("corner", [])
    if not found:
        raise ValueError(f"{path}: no [[corner]]")
    return found


def library(path=OURS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["library"]


def quoted(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(quoted(item) for item in value) + "]"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def bench_command(cell, extra=(), program=COMMAND):
    parts = [program, "--cell", cell.cell, "--output", cell.output]
    if cell.inverting:
        parts.append("--inverting")
    return " ".join(parts + list(extra))


def config_text(writer, benches, side, minutes=60):
    """A configuration with the specification's corners and the benches given as (name, cell,
    command), on our library (side "ours") or on the kit's clock cells extracted with rc (side
    "kit"). The library's view patterns would also apply to kit cells, so the two stay apart."""
    if side not in ("ours", "kit"):
        raise ValueError(f"side {side!r} is neither ours nor kit")
    lines = [f"# written by {writer}; do not edit", 'kind = "cells"', 'kit = "sky130"', "", "[library]"]
    if side == "ours":
        for key, value in library().items():
            if key in ("cells", "layout", "schematic", "lef", "verilog", "parasitics", "tap", "abuts"):
                lines.append(f"{key} = {quoted(value)}")
    else:
        lines += ["cells = []", 'parasitics = "rc"']
        for cell in KIT_CELLS:
            lines += ["", "[[cell]]", f"name = {quoted(cell.cell)}", 'parasitics = "rc"']
    for corner in corners():
        lines += ["", "[[corner]]"] + [f"{key} = {quoted(value)}" for key, value in corner.items()]
    for name, cell, command in benches:
        lines += ["", "[[bench]]", f"name = {quoted(name)}", f"cell = {quoted(cell)}",
                  f"command = {quoted(command)}", f"minutes = {minutes}"]
    return "\n".join(lines) + "\n"
