"""Second measurement of one drive bench point, from the waveforms that ngspice writes."""

import math

import numpy as np

import spice
from spice import BenchError

TARGET_LOAD_PF = 0.08
TOLERANCES = {
    "tplh_ps": 0.02, "tphl_ps": 0.02, "rise_ps": 0.02, "fall_ps": 0.02,
    "cin_rise_ff": 0.05, "cin_fall_ff": 0.05, "energy_rise_fj": 0.05, "energy_fall_fj": 0.05}
COLUMNS = ["time", "v(a)", "v(y)", "i(vin)", "i(vsupply)"]
WAVES = "waves.txt"


def deck_text(cell, ports, pair, stimulus, load_pf):
    vdd = stimulus.vdd
    first = stimulus.lead_ns
    second = first + stimulus.window_ns
    ramp = stimulus.ramp_ns
    points = [(0, 0), (first, 0), (first + ramp, vdd), (second, vdd), (second + ramp, 0)]
    source = " ".join(f"{at:.6f}n {level:g}" for at, level in points)
    nodes = spice.port_nodes(ports, pair, "a", "y", "supply", f"{cell}, cross-check")
    return "\n".join([
        f"* written by {spice.PROGRAM} crosscheck: {cell} at {load_pf:g} pF, waveforms for numpy",
        f".lib \"{stimulus.models}\" {spice.CORNER}",
        ".include \"netlist.spice\"",
        f".temp {stimulus.temperature:g}",
        ".options num_threads=1",
        "",
        f"vin a 0 pwl({source})",
        f"vsupply supply 0 {vdd:g}",
        f"xcell {' '.join(nodes)} {cell}",
        f"cload y 0 {load_pf:g}p",
        "",
        ".control",
        "set num_threads=1",
        f"tran {spice.STEP_PS}p {second + stimulus.window_ns:.6f}n 0 {spice.MAX_STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVES} v(a) v(y) i(vin) i(vsupply)",
        "quit",
        ".endc",
        ".end",
        ""])


def read_waves(path):
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the waveforms ({error})")
    if not lines or lines[0].split() != COLUMNS:
        raise BenchError(f"{path}: the header is not {' '.join(COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable waveform line ({error})")
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: values that are not finite, or time that runs backwards")
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def crossing(time, values, level, rising, start):
    before, after = values[:-1], values[1:]
    if rising:
        hits = (before < level) & (after >= level)
    else:
        hits = (before > level) & (after <= level)
    hits &= time[:-1] >= start
    found = np.flatnonzero(hits)
    if found.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")
    index = found[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points))


def measure(waves, stimulus, load_pf):
    """The bench's figures, from the waveforms alone, in ps, fF and fJ."""
    time, vin, vout = waves["time"], waves["v(a)"], waves["v(y)"]
    vdd = stimulus.vdd
    window = stimulus.window_ns * 1e-9
    figures = {}
    for number in range(2):
        start = (stimulus.lead_ns + number * stimulus.window_ns) * 1e-9
        stop = start + window
        swing = np.interp(stop, time, vin) - np.interp(start, time, vin)
        change = np.interp(stop, time, vout) - np.interp(start, time, vout)
        if abs(swing) < 0.5 * vdd or abs(change) < 0.5 * vdd:
            raise BenchError(f"the input or output does not switch in the window from {start:g} s")
        input_rises, output_rises = swing > 0, change > 0
        output = "rise" if output_rises else "fall"

        delay = (crossing(time, vout, spice.DELAY_LEVEL * vdd, output_rises, start)
                 - crossing(time, vin, spice.DELAY_LEVEL * vdd, input_rises, start))
        low = crossing(time, vout, stimulus.slew_low * vdd, output_rises, start)
        high = crossing(time, vout, stimulus.slew_high * vdd, output_rises, start)

        idle_start = stop - spice.IDLE_FRACTION * window
        idle = integral(time, waves["i(vsupply)"], idle_start, stop) / (stop - idle_start)
        supply = -vdd * integral(time, waves["i(vsupply)"], start, stop)
        internal = supply + vdd * idle * window - (load_pf * 1e-12 * vdd ** 2 if output_rises else 0.0)

        figures["tplh_ps" if output_rises else "tphl_ps"] = delay * 1e12
        figures[f"{output}_ps"] = abs(high - low) * 1e12
        figures[f"energy_{output}_fj"] = internal * 1e15
        charge = integral(time, waves["i(vin)"], start, stop)
        figures["cin_rise_ff" if input_rises else "cin_fall_ff"] = -charge / swing * 1e15
    if set(figures) != set(TOLERANCES):
        raise BenchError("both windows show the same output edge")
    return figures


def compare(bench, waveform):
    rows = []
    for figure, tolerance in TOLERANCES.items():
        expected = waveform[figure]
        difference = (bench[figure] - expected) / abs(expected) if expected else math.inf
        rows.append({
            "figure": figure, "bench": bench[figure], "waveform": expected, "difference": difference,
            "tolerance": tolerance, "agrees": abs(difference) <= tolerance})
    return rows


def run(pair, stimulus, table, netlist, folder):
    load = min(stimulus.loads_pf, key=lambda value: abs(value - TARGET_LOAD_PF))
    rows = table.side(pair.cell, "ours", "extracted")
    bench = [row for row in rows if math.isclose(row["load_pf"], load, rel_tol=1e-6)]
    if len(bench) != 1:
        raise BenchError(
            f"the bench's figures hold {len(bench)} rows of {pair.cell} extracted at {load:g} pF, not one")

    where = f"{pair.cell}, extracted netlist, load {load:g} pF, cross-check"
    ports, text = spice.subckt(netlist, pair.cell)
    folder = spice.spice_folder(folder)
    (folder / "netlist.spice").write_text(f"* {pair.cell} from {netlist}\n" + text)
    (folder / "crosscheck.sp").write_text(deck_text(pair.cell, ports, pair, stimulus, load))
    output, _ = spice.run_ngspice(folder, "crosscheck.sp", where)
    spice.check_output(output, where)
    try:
        figures = measure(read_waves(folder / WAVES), stimulus, load)
    except BenchError as error:
        raise BenchError(f"{where}: {error}")
    return {"cell": pair.cell, "netlist": "extracted", "load_pf": load, "rows": compare(bench[0], figures)}
