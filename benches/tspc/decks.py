"""ngspice decks of the TSPC load bench: the buffer under test, its register and the supply model."""

from dataclasses import dataclass

import rules
import shift_register

# The buffer's input ramps in 50 ps from rail to rail, as a clock tree's last stage would give.
INPUT_RAMP_PS = 50.0
# The measured edge starts at 0.5 ns; its peak comes on the second upswing of the supply's ring,
# so the window runs 6 ns, four and a half periods at 750 MHz.
EDGE_AT_NS = 0.5
EDGE_WINDOW_NS = 6.0
CS_WINDOW_NS = 2.0
EDGE_MAX_STEP_PS = 2.0

# 500 MHz run: 48 cycles at a 20 ps largest step, each flip-flop sampled 50 ps before each edge
RUN_MHZ = 500.0
RUN_CYCLES = 48
RUN_FIRST_EDGE_NS = 1.0
RUN_MAX_STEP_PS = 20.0
SAMPLE_BEFORE_PS = 50.0
# the run's last 16 cycles, after the ring that starting the clock sets off has decayed
LATE_CYCLES = 16

# fmax search: an ideal 25 ps clock on the short register, 8 cycles of flush or one per bit
IDEAL_RAMP_PS = 25.0
FMAX_FIRST_EDGE_PS = 100.0
FMAX_CYCLES = 16

OPTIONS = ".options minbreak=1e-15 method=gear"


@dataclass(frozen=True)
class Buffer:
    cell: str
    ports: tuple
    input: str
    output: str
    inverting: bool


def flush_cycles(bits):
    return max(8, bits)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def clock_shape(edges_s, period_s, ramp_s, stop_s, inverted=False):
    """A 0-to-1 clock with its rising ramps starting at edges_s and a 50% duty cycle."""
    low, high = (1, 0) if inverted else (0, 1)
    points = [(0.0, low)]
    for edge in edges_s:
        fall = edge + period_s / 2
        points += [(edge, low), (edge + ramp_s, high), (fall, high), (fall + ramp_s, low)]
    points.append((max(stop_s, points[-1][0] + ramp_s), low))
    return pwl(points)


def data_shape(edges_s, period_s, ramp_s):
    """The data pattern, each bit set half a period before its rising clock edge."""
    points = [(0.0, rules.data_bit(0))]
    for cycle, edge in enumerate(edges_s):
        if cycle == 0:
            continue
        change = edge - period_s / 2
        points += [(change, rules.data_bit(cycle - 1)), (change + ramp_s, rules.data_bit(cycle))]
    return pwl(points)


def buffer_line(buffer, input_node, output_node):
    nodes = []
    for port in buffer.ports:
        name = port.upper()
        if name == buffer.input.upper():
            nodes.append(input_node)
        elif name == buffer.output.upper():
            nodes.append(output_node)
        elif name in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif name in ("VGND", "VNB"):
            nodes.append("vgnd")
        else:
            raise ValueError(f"{buffer.cell}: port {port} is neither {buffer.input}, {buffer.output} nor a supply")
    return f"xbuf {' '.join(nodes)} {buffer.cell}"


def supply_lines(cd_added_f):
    return [
        "* supply: 10 nH and 0.5 ohm on each rail, Cd between the inner rails",
        "vsupply vdd 0 {vdd}",
        f"lvpwr vdd npwr {rules.L_RAIL_H:g}",
        f"rvpwr npwr vpwr {rules.R_RAIL_OHM:g}",
        f"lvgnd 0 ngnd {rules.L_RAIL_H:g}",
        f"rvgnd ngnd vgnd {rules.R_RAIL_OHM:g}",
        f"cdecouple vpwr vgnd {cd_added_f:.6e}",
    ]


def ideal_supply_lines():
    return [
        "* ideal supply, with a 0 V source to measure the charge drawn",
        "vsupply vdd 0 {vdd}",
        "vdrawn vdd vpwr 0",
        "vground vgnd 0 0",
    ]


def head(title, header, netlist, register):
    return [f"* {title}", f".include {header}", f".include {netlist}", f".include {register}", OPTIONS]


def ic_line(bits, state):
    return ".ic " + " ".join(f"v(xreg.{shift_register.output_node(bit)})={{{value}*vdd}}"
                             for bit, value in zip(range(1, bits + 1), state))


def register_lines(bits, clock_node):
    return [f"xreg din {clock_node} vpwr vgnd {shift_register.subckt_name(bits)}"]


def source_lines(input_shape, data):
    """Sources referenced to the inner rails, as an upstream driver on the same supply would be."""
    return [
        f"vshape shape 0 {input_shape}",
        "rshape shape 0 1meg",
        "bclock in vgnd v = v(shape)*v(vpwr,vgnd)",
        f"vdata dshape 0 {data}",
        "rdata dshape 0 1meg",
        "bdata din vgnd v = v(dshape)*v(vpwr,vgnd)",
    ]


def edge_measures(bits, vdd, start_ns, stop_ns, glitch=True):
    far = f"xreg.{shift_register.clock_node(bits)}"
    lines = [
        f"let clock_far = v({far}) - v(vgnd)",
        f"meas tran t20 when clock_far={0.2 * vdd:g} rise=1 from={start_ns}n",
        f"meas tran t80 when clock_far={0.8 * vdd:g} rise=1 from={start_ns}n",
        "let rise_ps = 1e12*(t80 - t20)/0.6",
        "echo rise_ps = $&rise_ps",
    ]
    if glitch:
        lines += [
            f"meas tran glitch max v(vgnd) from={start_ns}n to={stop_ns}n",
            "let glitch_mv = 1e3*glitch",
            "echo glitch_mv = $&glitch_mv",
        ]
    return lines


def control(lines):
    return [".control", "run", *lines, "quit", ".endc", ".end"]


def quiet_state(bits):
    """The stated pattern of the measured edge: every output low and the data input low, so that
    every output rises on the edge."""
    return [0] * bits


def edge_deck(buffer, header, netlist, register, bits, vdd, cd_added_f, series_ohm, waves=None):
    """One clock edge on a settled supply, at one series resistance; waves, if named, receives
    the far clock and the inner rails."""
    start = EDGE_AT_NS * 1e-9
    stop = start + EDGE_WINDOW_NS * 1e-9
    ramp = INPUT_RAMP_PS * 1e-12
    shape = clock_shape([start], 2 * stop, ramp, stop, buffer.inverting)
    lines = head(f"TSPC bench: {buffer.cell}, one edge at {series_ohm:g} ohm", header, netlist, register)
    lines += supply_lines(cd_added_f)
    lines += source_lines(shape, "dc 0")
    lines += [buffer_line(buffer, "in", "out"), f"rseries out clk {max(series_ohm, 1e-3):g}"]
    lines += register_lines(bits, "clk")
    lines += [ic_line(bits, quiet_state(bits)), f".tran 1p {stop:.6e} 0 {EDGE_MAX_STEP_PS:g}p"]
    measures = edge_measures(bits, vdd, EDGE_AT_NS, EDGE_AT_NS + EDGE_WINDOW_NS)
    if waves:
        far = f"v(xreg.{shift_register.clock_node(bits)})"
        measures += ["set wr_singlescale", "set wr_vecnames", f"wrdata {waves} {far} v(vpwr) v(vgnd)"]
    lines += control(measures)
    return "\n".join(lines) + "\n"


def cs_deck(buffer, header, netlist, register, bits, vdd, series_ohm):
    """The same edge on an ideal supply: the charge drawn over it, less the leakage before it."""
    start = EDGE_AT_NS * 1e-9
    stop = start + CS_WINDOW_NS * 1e-9
    ramp = INPUT_RAMP_PS * 1e-12
    shape = clock_shape([start], 2 * stop, ramp, stop, buffer.inverting)
    lines = head(f"TSPC bench: {buffer.cell}, Cs on an ideal supply", header, netlist, register)
    lines += ideal_supply_lines()
    lines += source_lines(shape, "dc 0")
    lines += [buffer_line(buffer, "in", "out"), f"rseries out clk {max(series_ohm, 1e-3):g}"]
    lines += register_lines(bits, "clk")
    lines += [ic_line(bits, quiet_state(bits)), f".tran 1p {stop:.6e} 0 {EDGE_MAX_STEP_PS:g}p"]
    window = CS_WINDOW_NS
    lines += control([
        f"meas tran drawn integ i(vdrawn) from={EDGE_AT_NS}n to={EDGE_AT_NS + window}n",
        f"meas tran leak avg i(vdrawn) from={EDGE_AT_NS / 2}n to={EDGE_AT_NS}n",
        f"let cs_ff = 1e15*(drawn - leak*{window}e-9)/{vdd:g}",
        "echo cs_ff = $&cs_ff",
        *edge_measures(bits, vdd, EDGE_AT_NS, EDGE_AT_NS + window, glitch=False),
    ])
    return "\n".join(lines) + "\n"


def ring_deck(buffer, header, netlist, register, bits, cd_added_f):
    """The impedance between the inner rails, with the buffer and register at rest: f0 and q."""
    lines = head(f"TSPC bench: {buffer.cell}, supply resonance", header, netlist, register)
    lines += supply_lines(cd_added_f)
    lines += source_lines("dc 0" if not buffer.inverting else "dc 1", "dc 0")
    lines += [buffer_line(buffer, "in", "out"), "rseries out clk 1m"]
    lines += register_lines(bits, "clk")
    lines += ["iring vgnd vpwr dc 0 ac 1", ".ac lin 6001 300meg 1500meg"]
    lines += [".control", "run",
              "let z = mag(v(vpwr) - v(vgnd))",
              "meas ac zpeak max z",
              "let zhalf = zpeak/sqrt(2)",
              "meas ac flow when z=zhalf rise=1",
              "meas ac fhigh when z=zhalf fall=last",
              "let f0_mhz = 1e-6*sqrt(flow*fhigh)",
              "let q = sqrt(flow*fhigh)/(fhigh - flow)",
              "echo f0_mhz = $&f0_mhz",
              "echo q = $&q",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_edges(cycles=RUN_CYCLES, mhz=RUN_MHZ, first_ns=RUN_FIRST_EDGE_NS):
    period = 1e-6 / mhz
    return [first_ns * 1e-9 + cycle * period for cycle in range(cycles)], period


def sample_times(edges, period, before_s):
    """Before each edge, and once more a period after the last."""
    return [edge - before_s for edge in edges] + [edges[-1] + period - before_s]


def run_deck(buffer, header, netlist, register, bits, cd_added_f, series_ohm, max_step_ps=RUN_MAX_STEP_PS,
             waves="run.txt", mhz=RUN_MHZ, cycles=RUN_CYCLES):
    """Shifting at 500 MHz for 48 cycles; the waves of the outputs and rails go to a file."""
    edges, period = run_edges(cycles, mhz)
    stop = edges[-1] + period
    ramp = INPUT_RAMP_PS * 1e-12
    lines = head(f"TSPC bench: {buffer.cell}, shifting at {mhz:g} MHz", header, netlist, register)
    lines += supply_lines(cd_added_f)
    lines += source_lines(clock_shape(edges, period, ramp, stop, buffer.inverting), data_shape(edges, period, ramp))
    lines += [buffer_line(buffer, "in", "out"), f"rseries out clk {max(series_ohm, 1e-3):g}"]
    lines += register_lines(bits, "clk")
    lines += [ic_line(bits, quiet_state(bits)), f".tran 1p {stop:.6e} 0 {max_step_ps:g}p"]
    outputs = " ".join(f"v(xreg.{shift_register.output_node(bit)})" for bit in range(1, bits + 1))
    lines += control([
        f"meas tran glitch max v(vgnd) from={edges[0]:.6e} to={stop:.6e}",
        "let glitch_run_mv = 1e3*glitch",
        "echo glitch_run_mv = $&glitch_run_mv",
        f"meas tran glitch_late max v(vgnd) from={edges[-LATE_CYCLES]:.6e} to={stop:.6e}",
        "let glitch_run_late_mv = 1e3*glitch_late",
        "echo glitch_run_late_mv = $&glitch_run_late_mv",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {waves} v(vpwr) v(vgnd) {outputs}",
    ])
    return "\n".join(lines) + "\n"


def fmax_edges(mhz, bits):
    period = 1e-6 / mhz
    cycles = flush_cycles(bits) + FMAX_CYCLES
    return [FMAX_FIRST_EDGE_PS * 1e-12 + cycle * period for cycle in range(cycles)], period


def fmax_deck(header, register, bits, vdd, mhz, waves="fmax.txt"):
    """The register alone at one frequency, with an ideal clock and supply."""
    edges, period = fmax_edges(mhz, bits)
    ramp = IDEAL_RAMP_PS * 1e-12
    stop = edges[-1] + period + ramp
    max_step = min(1e-12, period / 50)
    lines = [f"* TSPC bench: {bits}-bit register alone at {mhz:g} MHz", f".include {header}",
             f".include {register}", OPTIONS]
    lines += ["vsupply vpwr 0 {vdd}", "vground vgnd 0 0"]
    lines += source_lines(clock_shape(edges, period, ramp, stop), data_shape(edges, period, ramp))
    lines += ["rclock in clk 1m"]
    lines += register_lines(bits, "clk")
    lines += [ic_line(bits, quiet_state(bits)), f".tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}"]
    outputs = " ".join(f"v(xreg.{shift_register.output_node(bit)})" for bit in range(1, bits + 1))
    lines += control(["set wr_singlescale", "set wr_vecnames", f"wrdata {waves} v(vpwr) v(vgnd) {outputs}"])
    return "\n".join(lines) + "\n"
