#!/usr/bin/env python3
"""Band-to-band resistance of a cell output in an rc-extracted netlist."""

import argparse
import math
import re
import sys
from collections import defaultdict

import numpy as np

PROGRAM = "strap_resistance"

SCALE = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6,
}
NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?", re.IGNORECASE)
MOS_MODEL = re.compile(r"[np]fet", re.IGNORECASE)
NFET_MODEL = re.compile(r"nfet", re.IGNORECASE)


class InputError(Exception):
    def __init__(self, path, line, message):
        where = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")


def parse_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def logical_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            physical = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, 0, f"cannot read the netlist ({error})")

    pending = None
    for number, text in enumerate(physical, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise InputError(path, number, "continuation line with nothing to continue")
            pending[1].extend(stripped[1:].split())
            continue
        if pending is not None:
            yield pending
        pending = (number, stripped.split())
    if pending is not None:
        yield pending


class Netlist:
    def __init__(self):
        self.cell = None
        self.line = 0
        self.ports = []
        self.resistors = []
        self.transistors = []
        self.nodes = {}

    def saw(self, line, nodes):
        for node in nodes:
            self.nodes.setdefault(node, line)


def read_netlist(path):
    netlist = Netlist()
    names = {}
    inside = False
    closed = False

    for line, tokens in logical_lines(path):
        head = tokens[0].lower()

        # wrapper
        if head == ".subckt":
            if netlist.cell is not None:
                raise InputError(path, line, "a second .subckt; the extracted netlist holds one flat cell")
            if len(tokens) < 2:
                raise InputError(path, line, ".subckt without a name")
            netlist.cell = tokens[1]
            netlist.line = line
            netlist.ports = tokens[2:]
            inside = True
            continue
        if head == ".ends":
            if not inside:
                raise InputError(path, line, ".ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != netlist.cell):
                raise InputError(path, line, f".ends does not close {netlist.cell}")
            inside = False
            closed = True
            continue
        if head == ".end" and len(tokens) == 1:
            continue
        if head.startswith("."):
            raise InputError(path, line, f"unexpected directive {tokens[0]}")
        if not inside:
            raise InputError(path, line, f"{tokens[0]} lies outside the .subckt")

        name = tokens[0]
        if name in names:
            raise InputError(path, line, f"{name} is also defined on line {names[name]}")
        names[name] = line
        kind = head[0]

        # resistors and capacitors
        if kind in "rc":
            if len(tokens) != 4:
                raise InputError(path, line, f"{name} needs two nodes and a value, got {len(tokens) - 1} fields")
            value = parse_number(tokens[3])
            if value is None or not math.isfinite(value) or value < 0:
                raise InputError(path, line, f"{name} has an unreadable value {tokens[3]!r}")
            netlist.saw(line, tokens[1:3])
            if kind == "r":
                netlist.resistors.append((line, tokens[1], tokens[2], value))
            continue

        # subcircuit devices and MOS primitives
        if kind in "xmd":
            fields = [token for token in tokens[1:] if "=" not in token]
            parameters = tokens[1 + len(fields):]
            if any("=" not in token for token in parameters) or len(fields) < 3:
                raise InputError(path, line, f"{name} is not nodes, a model and key=value parameters")
            nodes, model = fields[:-1], fields[-1]
            netlist.saw(line, nodes)
            if kind == "m" or (kind == "x" and MOS_MODEL.search(model)):
                if len(nodes) != 4:
                    raise InputError(path, line, f"MOS device {name} has {len(nodes)} nodes, not drain gate source bulk")
                netlist.transistors.append((line, name, nodes[0], nodes[2], model))
            continue

        raise InputError(path, line, f"unrecognised line starting {tokens[0]!r}")

    if netlist.cell is None:
        raise InputError(path, 0, "no .subckt found")
    if not closed:
        raise InputError(path, netlist.line, f".subckt {netlist.cell} is never closed by .ends")
    return netlist


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def name_order(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


class Merge:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def first_sight(path, netlist, net, role):
    seen = [line for node, line in netlist.nodes.items() if on_net(node, net)]
    if not seen:
        raise InputError(path, netlist.line, f"{role} {net} does not appear in any element of .subckt {netlist.cell}")
    return min(seen)


def net_resistors(path, netlist, net):
    inside = []
    for line, first, second, ohm in netlist.resistors:
        ends = on_net(first, net), on_net(second, net)
        if ends == (False, False):
            continue
        if ends != (True, True):
            raise InputError(path, line, f"resistor joins net {net} to another net ({first}, {second})")
        inside.append((line, first, second, ohm))
    return inside


def require_contacts(path, netlist, net):
    first = first_sight(path, netlist, net, "net")
    contacts = {}
    for line, name, drain, source, model in netlist.transistors:
        for node in (drain, source):
            if on_net(node, net):
                contacts.setdefault(node, (name, line))
    if not contacts:
        raise InputError(path, first, f"net {net} first appears here, but no MOS drain or source sits on it")
    if len(contacts) < 2:
        node, (name, line) = next(iter(contacts.items()))
        raise InputError(
            path, line, f"every contact of net {net} is the one node {node}, so the netlist holds no wire resistance on it")


def rail_bands(path, netlist, net, rail):
    first_sight(path, netlist, rail, "rail")

    # Cut the rail at its bare port node. In the cell the rails of the two rows meet only
    # there, through the block's power grid, so each remaining piece is one row's rail.
    pieces = Merge()
    for line, first, second, ohm in net_resistors(path, netlist, rail):
        if rail not in (first, second):
            pieces.join(first, second)

    bands = defaultdict(list)
    for line, name, drain, source, model in netlist.transistors:
        if not NFET_MODEL.search(model):
            continue
        for output, other in ((drain, source), (source, drain)):
            if on_net(output, net) and on_net(other, rail):
                bands[pieces.find(other)].append((name, line, output))
                break
    bands = [sorted(devices, key=lambda device: name_order(device[0])) for devices in bands.values()]
    bands.sort(key=lambda devices: name_order(devices[0][0]))

    if len(bands) != 2:
        if not bands:
            raise InputError(path, 0, f"no nfet has one terminal on net {net} and the other on rail {rail}")
        listed = "; ".join(
            f"band {number}: " + ", ".join(name for name, line, output in devices)
            for number, devices in enumerate(bands, start=1))
        count = f"{len(bands)} band" + ("s" if len(bands) > 1 else "")
        raise InputError(path, 0, f"found {count} of nfets between net {net} and rail {rail}, not 2 ({listed})")
    return bands


def band_network(path, netlist, net, bands):
    merge = Merge()
    branches = []
    for line, first, second, ohm in net_resistors(path, netlist, net):
        if ohm == 0.0:
            merge.join(first, second)
        else:
            branches.append((first, second, ohm))

    # ideal strap across the drains of each band
    for devices in bands:
        for name, line, output in devices:
            merge.join(output, devices[0][2])
    ends = [merge.find(devices[0][2]) for devices in bands]
    if ends[0] == ends[1]:
        raise InputError(
            path, 0, f"the drains of both bands on net {net} are one node, so the netlist holds no wire resistance "
            "between them")

    graph = defaultdict(dict)
    for first, second, ohm in branches:
        first, second = merge.find(first), merge.find(second)
        if first != second:
            graph[first][second] = graph[first].get(second, 0.0) + 1.0 / ohm
            graph[second][first] = graph[second].get(first, 0.0) + 1.0 / ohm
    return graph, ends


def reach(graph, start):
    seen = {start}
    stack = [start]
    while stack:
        node = stack.pop()
        for neighbour in graph.get(node, {}):
            if neighbour not in seen:
                seen.add(neighbour)
                stack.append(neighbour)
    return seen


def two_point_resistance(graph, source, sink):
    piece = reach(graph, source)
    if sink not in piece:
        return math.inf

    # ground the sink and drive one ampere into the source
    nodes = sorted(piece - {sink})
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for node in nodes:
        for neighbour, conductance in graph[node].items():
            laplacian[index[node], index[node]] += conductance
            if neighbour != sink:
                laplacian[index[node], index[neighbour]] -= conductance
    injection = np.zeros(len(nodes))
    injection[index[source]] = 1.0
    try:
        potential = np.linalg.solve(laplacian, injection)
    except np.linalg.LinAlgError:
        return math.nan
    resistance = float(potential[index[source]])
    return resistance if math.isfinite(resistance) and resistance > 0 else math.nan


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description="Resistance of one net between the drains of the nfets on two pieces of a ground rail.")
    parser.add_argument("netlist", help="flat extracted netlist with parasitic resistors")
    parser.add_argument("--net", required=True, help="output net, for example Y")
    parser.add_argument("--rail", required=True, help="rail net of the nfet sources, for example VGND")
    parser.add_argument("--max-ohm", required=True, type=float, help="the band-to-band figure must stay below this")
    arguments = parser.parse_args(argv)

    path, net, rail, bound = arguments.netlist, arguments.net, arguments.rail, arguments.max_ohm
    if not math.isfinite(bound) or bound <= 0:
        print(f"{PROGRAM}: --max-ohm must be a positive number, got {bound}", file=sys.stderr)
        return 2
    if on_net(rail, net) or on_net(net, rail):
        print(f"{PROGRAM}: --net {net} and --rail {rail} name overlapping nets", file=sys.stderr)
        return 2

    try:
        netlist = read_netlist(path)
        require_contacts(path, netlist, net)
        bands = rail_bands(path, netlist, net, rail)
        graph, ends = band_network(path, netlist, net, bands)
    except InputError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2

    resistance = two_point_resistance(graph, *ends)
    if math.isnan(resistance):
        print(f"{PROGRAM}: {path}: the resistor network of net {net} could not be solved", file=sys.stderr)
        return 2

    value = "inf" if math.isinf(resistance) else f"{resistance:.3f}"
    print(f"{PROGRAM} {netlist.cell} {net} = {value} ohm (bound {bound:g} ohm, "
          f"bands of {len(bands[0])} and {len(bands[1])} nfets)")
    for number, devices in enumerate(bands, start=1):
        print(f"band {number}: " + " ".join(name for name, line, output in devices))

    if math.isinf(resistance):
        print(f"{PROGRAM}: {path}: the drains of bands 1 and 2 on net {net} lie in pieces that no resistor joins",
              file=sys.stderr)
        return 1
    if resistance >= bound:
        print(f"{PROGRAM}: {path}: net {net} reaches {value} ohm between bands 1 and 2, not below {bound:g} ohm",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
