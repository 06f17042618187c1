#!/usr/bin/env python3
"""Write the register bank's RTL and its corner-pair plan from the cell list of signoff/widedrive.toml.

The bank holds 32 words of 8 bits with a write enable per word and a shared synchronous
clear. Yosys maps the flip-flops and the logic to the kit's hd cells. The clock tree and
the fanout of the enables and the clear are instances of our cells, chosen by role from
the list, so a cell that is added to the list is placed and routed without editing this file.
"""

import argparse
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

TOP = "widedrive_regbank"
WORDS = 32
BITS = 8
CLEAR_BRANCHES = 8

# Every double-height row sees a tap column every 13.8 um at the same x, so the two cells
# of a corner pair share one gap between taps (design review R25).
SITE_WIDTH = Decimal("0.46")
PAIR_SITES = 29

# every cell of the specification, with its output pin and whether it inverts
KNOWN = {
    "widedrive__inv_4": ("Y", True),
    "widedrive__inv_8": ("Y", True),
    "widedrive__inv_16": ("Y", True),
    "widedrive__inv_24": ("Y", True),
    "widedrive__buf_4": ("X", False),
    "widedrive__buf_8": ("X", False),
    "widedrive__buf_16": ("X", False),
    "widedrive__clkbuf_8": ("X", False),
    "widedrive__clkbuf_16": ("X", False),
    "widedrive__clkbuf_24": ("X", False),
    "widedrive__clkinv_16": ("Y", True),
}

# the kit's cell in the same place, for the comparison block; the kit has no inv_24 or
# clkbuf_24, so its inv_16 and clkbuf_16 stand in
KIT = {
    "widedrive__inv_4": "sky130_fd_sc_hd__inv_4",
    "widedrive__inv_8": "sky130_fd_sc_hd__inv_8",
    "widedrive__inv_16": "sky130_fd_sc_hd__inv_16",
    "widedrive__inv_24": "sky130_fd_sc_hd__inv_16",
    "widedrive__buf_4": "sky130_fd_sc_hd__buf_4",
    "widedrive__buf_8": "sky130_fd_sc_hd__buf_8",
    "widedrive__buf_16": "sky130_fd_sc_hd__buf_16",
    "widedrive__clkbuf_8": "sky130_fd_sc_hd__clkbuf_8",
    "widedrive__clkbuf_16": "sky130_fd_sc_hd__clkbuf_16",
    "widedrive__clkbuf_24": "sky130_fd_sc_hd__clkbuf_16",
    "widedrive__clkinv_16": "sky130_fd_sc_hd__clkinv_16",
}

# enable and clear drivers, buffers first and the largest first
FANOUT_ORDER = [
    "widedrive__buf_16", "widedrive__buf_8", "widedrive__buf_4",
    "widedrive__inv_24", "widedrive__inv_16", "widedrive__inv_8", "widedrive__inv_4",
]

PAIR_KINDS = [("rise", "N"), ("fall", "N"), ("rise", "FN"), ("fall", "FN")]


class PlanError(Exception):
    pass


class Instance:
    def __init__(self, name, cell, source, net):
        self.name = name
        self.cell = cell
        self.source = source
        self.net = net

    @property
    def pin(self):
        return KNOWN[self.cell][0]

    @property
    def inverts(self):
        return KNOWN[self.cell][1]


def read_cells(config):
    try:
        data = tomllib.loads(Path(config).read_text())
    except FileNotFoundError:
        raise PlanError(f"{config}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{config}: {error}")
    cells = data.get("library", {}).get("cells")
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise PlanError(f"{config}: [library] cells is not a list of names")
    return cells


def check_cells(cells):
    if not cells:
        raise PlanError("the cell list is empty")
    unknown = [cell for cell in cells if cell not in KNOWN]
    if unknown:
        raise PlanError(f"unknown cell {', '.join(unknown)}; the register bank knows {', '.join(KNOWN)}")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise PlanError(f"cell {', '.join(repeated)} is listed twice")


def cell_sites(folder, cell):
    """The width of a cell in sites, from the SIZE of its MACRO in FOLDER/CELL.lef."""
    path = Path(folder) / f"{cell}.lef"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PlanError(f"{path}: no LEF of {cell}")
    except (OSError, UnicodeDecodeError) as error:
        raise PlanError(f"{path}: cannot read the LEF of {cell} ({error})")

    inside = found = False
    sizes = []
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if words[:2] == ["MACRO", cell]:
            inside = found = True
        elif words[:2] == ["END", cell]:
            inside = False
        elif inside and words and words[0] == "SIZE":
            sizes.append((number, " ".join(words)))
    if not found:
        raise PlanError(f"{path}: no MACRO {cell}")
    if not sizes:
        raise PlanError(f"{path}: MACRO {cell} has no SIZE")
    if len(sizes) > 1:
        numbers = ", ".join(str(number) for number, _ in sizes)
        raise PlanError(f"{path}: MACRO {cell} has a SIZE on each of lines {numbers}")

    number, text = sizes[0]
    match = re.fullmatch(r"SIZE (\d+(?:\.\d+)?) BY (\d+(?:\.\d+)?) ;", text)
    if not match:
        raise PlanError(f"{path} line {number}: garbled SIZE of {cell} ({text!r})")
    width = Decimal(match.group(1))
    if width <= 0:
        raise PlanError(f"{path} line {number}: {cell} is {match.group(1)} um wide")
    sites = width / SITE_WIDTH
    if sites != sites.to_integral_value():
        raise PlanError(f"{path} line {number}: {cell} is {match.group(1)} um wide, "
                        f"not a whole number of {SITE_WIDTH} um sites")
    return int(sites)


def read_sites(folder, cells):
    return {cell: cell_sites(folder, cell) for cell in cells}


def clock_levels(cells):
    """The cell of each clock level from the root; level k has 2**k instances."""
    listed = set(cells)
    if "widedrive__clkbuf_24" in listed:
        root = "widedrive__clkbuf_24"
    elif "widedrive__clkbuf_16" in listed:
        root = "widedrive__clkbuf_16"
    else:
        raise PlanError("the clock tree needs widedrive__clkbuf_16 or widedrive__clkbuf_24 in the cell list")
    levels = [root]
    if "widedrive__clkinv_16" in listed:
        levels += ["widedrive__clkinv_16", "widedrive__clkinv_16"]
    if "widedrive__clkbuf_16" in listed and root != "widedrive__clkbuf_16":
        levels.append("widedrive__clkbuf_16")
    if "widedrive__clkbuf_8" in listed:
        levels.append("widedrive__clkbuf_8")
    return levels


def fanout_cells(cells):
    drivers = [cell for cell in FANOUT_ORDER if cell in cells]
    if not drivers:
        raise PlanError("the enables and the clear need a buffer or an inverter (buf_* or inv_*) in the cell list")
    return drivers


class Bank:
    """Instances of our cells and the nets that they drive, by role."""

    def __init__(self, cells, kit=False):
        check_cells(cells)
        self.cells = cells
        self.kit = kit
        if kit:
            missing = [cell for cell in cells if cell not in KIT]
            if missing:
                raise PlanError(f"the kit has no cell in the place of {', '.join(missing)}")
        self.instances = []
        self.clock_leaves = self.build_clock()
        self.clear_leaves = self.build_clear()
        self.enables = self.build_enables()

    def add(self, name, cell, source, net):
        instance = Instance(name, cell, source, net)
        self.instances.append(instance)
        return instance

    def build_clock(self):
        levels = clock_levels(self.cells)
        if 2 ** (len(levels) - 1) > WORDS * BITS:
            raise PlanError("the clock tree has more leaves than flip-flops")
        sources = ["clk"]
        self.clock_inverted = False
        for level, cell in enumerate(levels):
            drivers = []
            for index in range(2 ** level):
                source = sources[index // 2] if level else sources[0]
                drivers.append(self.add(f"u_clk{level}_{index}", cell, source, f"clk{level}_{index}"))
            sources = [driver.net for driver in drivers]
            if KNOWN[cell][1]:
                self.clock_inverted = not self.clock_inverted
        if self.clock_inverted:
            raise PlanError("the clock tree inverts; list widedrive__clkinv_16 only with a clock buffer")
        self.clock_levels = levels
        return sources

    def build_clear(self):
        drivers = fanout_cells(self.cells)
        root_cell = drivers[0]
        inverters = [cell for cell in drivers if KNOWN[cell][1]]
        branch_cell = inverters[0] if inverters else root_cell
        root = self.add("u_clr0_0", root_cell, "clr", "clr0_0")
        leaves = []
        for index in range(CLEAR_BRANCHES):
            leaves.append(self.add(f"u_clr1_{index}", branch_cell, root.net, f"clr1_{index}"))
        # asserted level of the branch nets
        self.clear_active_low = root.inverts != KNOWN[branch_cell][1]
        return [leaf.net for leaf in leaves]

    def build_enables(self):
        drivers = fanout_cells(self.cells)
        enables = []
        for word in range(WORDS):
            cell = drivers[word % len(drivers)]
            enables.append(self.add(f"u_we_{word}", cell, f"we[{word}]", f"we_{word}"))
        return enables

    def actual(self, cell):
        return KIT[cell] if self.kit else cell

    def pairs(self, sites):
        """Corner pairs of the floor plan from the cells' widths in sites: one of each diagonal and
        flip at least, every cell in one, and no instance in two.

        Both cells of a pair must fit in one gap between tap columns, so the widest cell goes
        with the narrowest, the next widest with the next narrowest, and so on.
        """
        missing = [cell for cell in self.cells if cell not in sites]
        if missing:
            raise PlanError(f"no width for {', '.join(missing)}")
        spare = {cell: [instance for instance in self.instances if instance.cell == cell] for cell in self.cells}
        widest_first = sorted(self.cells, key=lambda cell: (-sites[cell], cell))

        # an odd cell out takes a second instance of the narrowest cell that has one
        slots = list(widest_first)
        if len(slots) % 2:
            second = next((cell for cell in reversed(widest_first) if len(spare[cell]) > 1), None)
            if second is None:
                raise PlanError("the block has too few instances for a corner pair of every cell")
            slots = sorted(slots + [second], key=lambda cell: (-sites[cell], cell))

        pairs = []
        for index in range(len(slots) // 2):
            pairs.append((spare[slots[index]].pop(0), spare[slots[-1 - index]].pop(0)))

        # more pairs of the narrowest instances left, up to one of each kind
        while len(pairs) < len(PAIR_KINDS):
            left_over = sorted((instance for cell in widest_first for instance in spare[cell]),
                               key=lambda instance: sites[instance.cell])
            if len(left_over) < 2:
                raise PlanError("the block has too few instances for corner pairs in both diagonals and both flips")
            narrow, wide = left_over[:2]
            spare[narrow.cell].remove(narrow)
            spare[wide.cell].remove(wide)
            pairs.append((wide, narrow))

        left, right = max(pairs, key=lambda pair: sites[pair[0].cell] + sites[pair[1].cell])
        total = sites[left.cell] + sites[right.cell]
        if total > PAIR_SITES:
            raise PlanError(f"{left.cell} ({sites[left.cell]} sites) and {right.cell} ({sites[right.cell]} sites) "
                            f"make a corner pair of {total} sites, but a pair must fit the {PAIR_SITES} sites "
                            f"({PAIR_SITES * SITE_WIDTH} um) between two tap columns")

        rows = []
        for index, (left, right) in enumerate(pairs):
            diagonal, flip = PAIR_KINDS[index % len(PAIR_KINDS)]
            rows.append((left.name, right.name, diagonal, flip))
        return rows

    def verilog(self, config_name):
        lines = [
            f"// Written by block/make_regbank.py from the cell list of {config_name}; do not edit.",
            f"// {'Kit cells in the places of ours, for the comparison block.' if self.kit else 'Our cells on the clock, the enables and the clear.'}",
            f"module {TOP} (",
            "  input clk,",
            "  input clr,",
            f"  input [{WORDS - 1}:0] we,",
            f"  input [{BITS - 1}:0] wdata,",
            f"  input [{(WORDS - 1).bit_length() - 1}:0] raddr,",
            f"  output [{BITS - 1}:0] rdata",
            ");",
            "",
        ]
        for instance in self.instances:
            lines.append(f"  wire {instance.net};")
        lines.append("")
        for instance in self.instances:
            lines.append(f"  {self.actual(instance.cell)} {instance.name} (.A({instance.source}), .{instance.pin}({instance.net}));")
        lines.append("")

        lines.append(f"  reg [{BITS - 1}:0] mem [0:{WORDS - 1}];")
        lines.append("")
        flops = WORDS * BITS
        per_clock = flops // len(self.clock_leaves)
        per_clear = flops // len(self.clear_leaves)
        clear_level = "1'b0" if self.clear_active_low else "1'b1"
        for word in range(WORDS):
            enable = self.enables[word]
            enable_level = "1'b0" if enable.inverts else "1'b1"
            for bit in range(BITS):
                flop = word * BITS + bit
                clock = self.clock_leaves[flop // per_clock]
                clear = self.clear_leaves[flop // per_clear]
                lines.append(
                    f"  always @(posedge {clock}) mem[{word}][{bit}] <= "
                    f"({clear} == {clear_level}) ? 1'b0 : ({enable.net} == {enable_level}) ? wdata[{bit}] : mem[{word}][{bit}];"
                )
        lines.append("")
        lines.append("  assign rdata = mem[raddr];")
        lines.append("")
        lines.append("endmodule")
        return "\n".join(lines) + "\n"


def write(bank, out, config_name, sites=None):
    verilog = bank.verilog(config_name)
    pairs = [] if bank.kit else bank.pairs(sites)
    cells = sorted({bank.actual(instance.cell) for instance in bank.instances})

    out.mkdir(parents=True, exist_ok=True)
    (out / f"{TOP}.v").write_text(verilog)
    plan = ["# Written by block/make_regbank.py; left cell, right cell, diagonal, flip"]
    plan += ["\t".join(row) for row in pairs]
    (out / "pairs.tsv").write_text("\n".join(plan) + "\n")
    (out / "cells.txt").write_text("\n".join(cells) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/widedrive.toml")
    parser.add_argument("--cells", help="comma-separated list in place of the configuration's")
    parser.add_argument("--kit", action="store_true", help="the kit's cells in the places of ours")
    parser.add_argument("--lef", default=Path("views/lef"), type=Path, metavar="FOLDER",
                        help="our cells' LEF, for the widths of the corner pairs")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        if args.cells is not None:
            cells = [cell for cell in args.cells.split(",") if cell]
        else:
            cells = read_cells(args.config)
        bank = Bank(cells, kit=args.kit)
        sites = None if args.kit else read_sites(args.lef, cells)
        write(bank, args.out, args.config, sites)
    except PlanError as error:
        print(f"make_regbank: {error}; nothing written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
