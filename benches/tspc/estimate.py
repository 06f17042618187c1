"""Cs from node capacitances: the cross-check of the charge that the bench measures (design review R7).

On the measured edge every register output rises, so the charge drawn from VPWR is that of the
clock net and of each flip-flop's output node, which carries the next flip-flop's D gates. Gate
and junction capacitances come from the tt model cards of sky130_fd_pr at zero bias, and the
crowbar charge of the buffer is left out. It is an estimate, held to the measured Cs only within
a factor of 1.5.
"""

import re
from dataclasses import dataclass
from pathlib import Path

EPSILON_OX = 3.9 * 8.854e-12

# per kind: oxide thickness (m), gate overlap per side (F/m), junction area (F/m2) and
# sidewall (F/m), from the tt model cards
KINDS = {
    "nfet_01v8": (4.148e-9, 2.449e-10, 1.340e-3, 3.674e-11),
    "nfet_01v8_lvt": (4.148e-9, 2.393e-10, 1.209e-3, 3.230e-11),
    "pfet_01v8": (4.23e-9, 5.249e-11, 7.380e-4, 9.889e-11),
    "pfet_01v8_hvt": (4.23e-9, 5.932e-11, 7.433e-4, 9.508e-11),
}


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    kind: str
    w: float
    l: float
    ad: float
    pd: float
    as_: float
    ps: float


def kind_of(model):
    name = model.lower().removeprefix("sky130_fd_pr__")
    if name not in KINDS:
        raise ValueError(f"no capacitances for the device kind {model}")
    return name


def gate_ff(device):
    tox, overlap, _, _ = KINDS[device.kind]
    area = device.w * device.l * 1e-12
    return 1e15 * (EPSILON_OX / tox * area + 2 * overlap * device.w * 1e-6)


def junction_ff(device, terminal):
    _, _, area, sidewall = KINDS[device.kind]
    if terminal == "drain":
        return 1e15 * (area * device.ad * 1e-12 + sidewall * device.pd * 1e-6)
    return 1e15 * (area * device.as_ * 1e-12 + sidewall * device.ps * 1e-6)


def node_ff(devices, node, same=lambda a, b: a == b):
    """Gate and junction capacitance of every device terminal on node."""
    total = 0.0
    for device in devices:
        if same(device.gate, node):
            total += gate_ff(device)
        if same(device.drain, node):
            total += junction_ff(device, "drain")
        if same(device.source, node):
            total += junction_ff(device, "source")
    return total


# netlists

SIZE = re.compile(r"\b(w|l|ad|pd|as|ps)\s*=\s*(\S+)", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text, where):
    match = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{where}: {text!r} is not a number")
    try:
        return float(match.group(1)) * UNITS.get(match.group(2), 1.0)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number")


def devices_of(text, where):
    """The transistors of a flat subcircuit body, written as X instances of sky130_fd_pr models."""
    devices = []
    for number_, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields and fields[0][0] in "mM":
            raise ValueError(f"{where} line {number_}: {fields[0]} is an M device; transistors are X instances here")
        if not fields or not fields[0][0] in "xX" or len(fields) < 6:
            continue
        if not fields[5].lower().startswith("sky130_fd_pr__"):
            continue
        sizes = {}
        for key, value in SIZE.findall(line):
            try:
                sizes[key.lower()] = float(value)
            except ValueError:
                # Sizes are plain numbers in um, so a suffix (0.42u, 420n) is refused rather than misread.
                raise ValueError(f"{where} line {number_}: {fields[0]} has {key}={value}, not a plain number")
        missing = [key for key in ("w", "l", "ad", "pd", "as", "ps") if key not in sizes]
        if missing:
            raise ValueError(f"{where} line {number_}: {fields[0]} has no {', '.join(missing)}")
        devices.append(Device(
            fields[1], fields[2], fields[3], kind_of(fields[5]), sizes["w"], sizes["l"],
            sizes["ad"], sizes["pd"], sizes["as"], sizes["ps"]))
    return devices


def base(node):
    """An extracted net's name without the piece that Magic adds (X__label6xt8 is X)."""
    return node.split("__", 1)[0].upper()


def capacitors_of(text, where):
    capacitors = []
    for number_, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"{where} line {number_}: capacitor {fields[0]} has no value")
        capacitors.append((fields[1], fields[2], number(fields[3], f"{where} line {number_}")))
    return capacitors


def rail_ff(text, where, supply=("VPWR", "VPB"), ground=("VGND", "VNB")):
    """Capacitance between the supply and the ground pins of an extracted cell."""
    total = 0.0
    for first, second, farad in capacitors_of(text, where):
        pair = {base(first), base(second)}
        if pair & set(supply) and pair & set(ground):
            total += farad
    return 1e15 * total


def net_ff(text, where, net):
    """Every capacitor on an extracted net and the junctions of the devices on it."""
    net = net.upper()
    wires = sum(farad for first, second, farad in capacitors_of(text, where)
                if (base(first) == net) != (base(second) == net))
    devices = devices_of(text, where)
    return 1e15 * wires + node_ff(devices, net, same=lambda node, wanted: base(node) == wanted)


def register_ff(flip_flop_text, bits, wire_ff_per_bit, where):
    """The register's clock net and the outputs that rise on the measured edge.

    Returns (clock, outputs): the gate and junction capacitance on CLK of every flip-flop plus
    the wire, and on every QB with the next flip-flop's D gates."""
    devices = devices_of(flip_flop_text, where)
    if not devices:
        raise ValueError(f"{where}: no transistors")
    clock = node_ff(devices, "CLK") + wire_ff_per_bit
    output = node_ff(devices, "QB") + node_ff([d for d in devices if d.gate == "D"], "D")
    return bits * clock, bits * output


def cs_nodes_ff(cell_text, cell_where, output, flip_flop_text, bits, wire_ff_per_bit):
    clock, outputs = register_ff(flip_flop_text, bits, wire_ff_per_bit, "benches/tspc/tspc_dff.sp")
    return net_ff(cell_text, cell_where, output) + clock + outputs


def flip_flop_text(path):
    return Path(path).read_text(encoding="utf-8")
