#!/usr/bin/env python3
"""Writes a shift register of TSPC flip-flops on a clock wire, as a SPICE subcircuit."""

import argparse
import sys
from pathlib import Path

FLIP_FLOP = Path(__file__).resolve().parent / "tspc_dff.sp"

# One flip-flop is taken as 10 hd sites wide, and the clock runs along the row on met1
# with the layer RC of OpenROAD-flow-scripts' sky130hd platform.
PITCH_UM = 4.6
WIRE_OHM_PER_UM = 0.8929
WIRE_FF_PER_UM = 0.172375


def subckt_name(bits):
    return f"widedrive_tspc_register_{bits}"


def clock_node(bit):
    return f"clk{bit}"


def output_node(bit):
    return f"qb{bit}"


def register_text(bits):
    """The register's subcircuit: DIN enters bit 1 and CLK enters the wire at bit 1.

    Bit k's output is qbK, and its clock is clkK at the k-th tap of the wire. One more
    flip-flop, with its clock held low, loads the last output as the next register would.
    """
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"a register needs at least one bit, not {bits!r}")
    segment_ohm = PITCH_UM * WIRE_OHM_PER_UM
    segment_ff = PITCH_UM * WIRE_FF_PER_UM
    lines = [
        f"* {bits}-bit TSPC shift register, written by benches/tspc/shift_register.py",
        f".subckt {subckt_name(bits)} DIN CLK VPWR VGND",
        f"rwire0 CLK {clock_node(1)} 1m",
    ]
    for bit in range(1, bits + 1):
        data = "DIN" if bit == 1 else output_node(bit - 1)
        lines.append(f"xff{bit} {data} {clock_node(bit)} {output_node(bit)} VPWR VGND widedrive_tspc_dff")
        lines.append(f"cwire{bit} {clock_node(bit)} VGND {segment_ff:.4f}f")
        if bit < bits:
            lines.append(f"rwire{bit} {clock_node(bit)} {clock_node(bit + 1)} {segment_ohm:.4f}")
    lines.append(f"xload {output_node(bits)} VGND load_qb VPWR VGND widedrive_tspc_dff")
    lines.append(f".ends {subckt_name(bits)}")
    return "\n".join(lines) + "\n"


def netlist_text(bits):
    return f".include {FLIP_FLOP}\n" + register_text(bits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = netlist_text(args.bits)
    except ValueError as error:
        print(f"shift_register.py: {error}", file=sys.stderr)
        return 2
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
