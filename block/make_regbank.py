#!/usr/bin/env python3
"""Write the register bank's RTL and its corner-pair plan from the cell list of signoff/widedrive.toml.

The bank holds 32 words of 8 bits with a write enable per word and a shared synchronous
clear. Yosys maps the flip-flops and the logic to the kit's hd cells. The clock tree and
the fanout of the enables and the clear are instances of our cells, chosen by role from
the list, so a cell that is added to the list is placed and routed without editing this file.
"""

import argparse
import sys
import tomllib
from pathlib import Path

TOP = "widedrive_regbank"
WORDS = 32
BITS = 8
CLEAR_BRANCHES = 8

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

# the kit's cell in the same place, for the comparison block
KIT = {
    "widedrive__inv_4": "sky130_fd_sc_hd__inv_4",
    "widedrive__inv_8": "sky130_fd_sc_hd__inv_8",
    "widedrive__inv_16": "sky130_fd_sc_hd__inv_16",
    "widedrive__buf_4": "sky130_fd_sc_hd__buf_4",
    "widedrive__buf_8": "sky130_fd_sc_hd__buf_8",
    "widedrive__buf_16": "sky130_fd_sc_hd__buf_16",
    "widedrive__clkbuf_8": "sky130_fd_sc_hd__clkbuf_8",
    "widedrive__clkbuf_16": "sky130_fd_sc_hd__clkbuf_16",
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

    def pairs(self):
        """Corner pairs of the floor plan, one of each diagonal and flip at least, every cell in one.

        Each pair is placed apart from the others: two cells side by side on neighbouring rows must
        fit between two tap columns, and a chain of three would not.
        """
        cells = self.ordered_cells()
        used = set()
        rows = []
        position = 0
        misses = 0
        while position < len(cells) or len(rows) < len(PAIR_KINDS):
            left = self.first_unused(cells[position % len(cells)], used)
            right = None
            if left:
                for step in range(1, len(cells) + 1):
                    right = self.first_unused(cells[(position + step) % len(cells)], used | {left.name})
                    if right:
                        break
            position += 1
            if right is None:
                misses += 1
                if misses > len(cells):
                    raise PlanError("the block has too few instances for corner pairs in both diagonals and both flips")
                continue
            misses = 0
            used |= {left.name, right.name}
            diagonal, flip = PAIR_KINDS[len(rows) % len(PAIR_KINDS)]
            rows.append((left.name, right.name, diagonal, flip))
        return rows

    def ordered_cells(self):
        seen = []
        for instance in self.instances:
            if instance.cell not in seen:
                seen.append(instance.cell)
        return seen

    def first_unused(self, cell, used):
        for instance in self.instances:
            if instance.cell == cell and instance.name not in used:
                return instance
        return None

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


def write(bank, out, config_name):
    out.mkdir(parents=True, exist_ok=True)
    verilog = bank.verilog(config_name)
    pairs = [] if bank.kit else bank.pairs()
    (out / f"{TOP}.v").write_text(verilog)
    plan = ["# Written by block/make_regbank.py; left cell, right cell, diagonal, flip"]
    plan += ["\t".join(row) for row in pairs]
    (out / "pairs.tsv").write_text("\n".join(plan) + "\n")
    cells = sorted({bank.actual(instance.cell) for instance in bank.instances})
    (out / "cells.txt").write_text("\n".join(cells) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/widedrive.toml")
    parser.add_argument("--cells", help="comma-separated list in place of the configuration's")
    parser.add_argument("--kit", action="store_true", help="the kit's cells in the places of ours")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        if args.cells is not None:
            cells = [cell for cell in args.cells.split(",") if cell]
        else:
            cells = read_cells(args.config)
        bank = Bank(cells, kit=args.kit)
        write(bank, args.out, args.config)
    except PlanError as error:
        print(f"make_regbank: {error}; nothing written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
