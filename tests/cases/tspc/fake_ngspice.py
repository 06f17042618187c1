#!/usr/bin/python3
# Stands in for ngspice in the TSPC bench's unit tests. It knows each deck by its title line and
# answers from the JSON file named by FAKE_NGSPICE: "figures" holds the echoed lines of each deck
# (a value of null leaves the line out), "lines" adds other output lines to a deck, "exit" makes
# one deck exit with a code, "no_waves" names a deck that writes no wrdata file,
# "fmax_limit_mhz" is the frequency above which the register alone loses its bits, and
# "wrong_bit" spoils one sample of the 500 MHz run as [cycle, flip-flop].
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "benches" / "tspc"))

import decks  # noqa: E402
import rules  # noqa: E402

VDD = 1.8
# each sample is written as a short flat stretch, so that interpolation returns it exactly
HOLD_S = 1e-13

deck_path = sys.argv[sys.argv.index("-b") + 1]
deck = Path(deck_path).read_text(encoding="utf-8")
setup = json.loads(Path(os.environ["FAKE_NGSPICE"]).read_text())
title = deck.splitlines()[0]

patterns = {
    "cs": r"\* TSPC bench: \S+, Cs on an ideal supply$",
    "ring": r"\* TSPC bench: \S+, supply resonance$",
    "edge": r"\* TSPC bench: \S+, one edge at (\S+) ohm$",
    "run": r"\* TSPC bench: \S+, shifting at (\S+) MHz$",
    "fmax": r"\* TSPC bench: (\d+)-bit register alone at (\S+) MHz$",
}
for kind, pattern in patterns.items():
    match = re.match(pattern, title)
    if match:
        break
else:
    print(f"fake ngspice: no deck of the bench is titled {title!r}")
    sys.exit(1)

deck_name = f"edge_{match.group(1)}" if kind == "edge" else kind
print(f"fake ngspice: {deck_name}")


def write_waves(edges, period, before_s, bits_of_cycle):
    if setup.get("no_waves") == kind:
        return
    line = next(line for line in deck.splitlines() if line.startswith("wrdata "))
    path, *vectors = line.split()[1:]
    rows = [(0.0, bits_of_cycle(0))]
    times = decks.sample_times(edges, period, before_s)
    for cycle, when in enumerate(times):
        rows += [(when - HOLD_S, bits_of_cycle(cycle)), (when + HOLD_S, bits_of_cycle(cycle))]
    rows.append((times[-1] + 2 * HOLD_S, bits_of_cycle(len(times) - 1)))
    with open(path, "w") as waves:
        waves.write(" ".join(["time"] + vectors) + "\n")
        for when, bits in rows:
            values = {"v(vpwr)": VDD, "v(vgnd)": 0.0}
            values.update({f"v(xreg.qb{bit})": VDD * value for bit, value in enumerate(bits, start=1)})
            waves.write(" ".join(f"{value:.12e}" for value in [when] + [values[name] for name in vectors]) + "\n")


if kind == "fmax":
    bits, mhz = int(match.group(1)), float(match.group(2))
    edges, period = decks.fmax_edges(mhz, bits)
    expected = rules.expected_outputs(decks.quiet_state(bits), len(edges))
    if mhz <= setup["fmax_limit_mhz"]:
        write_waves(edges, period, 0.0, lambda cycle: expected[cycle])
    else:
        write_waves(edges, period, 0.0, lambda cycle: [0] * bits)

if kind == "run":
    wrdata = next(line for line in deck.splitlines() if line.startswith("wrdata "))
    bits = len(re.findall(r"v\(xreg\.qb\d+\)", wrdata))
    edges, period = decks.run_edges()
    expected = [list(state) for state in rules.expected_outputs(decks.quiet_state(bits), len(edges))]
    if setup.get("wrong_bit"):
        cycle, bit = setup["wrong_bit"]
        expected[cycle][bit - 1] = 1 - expected[cycle][bit - 1]
    write_waves(edges, period, decks.SAMPLE_BEFORE_PS * 1e-12, lambda cycle: expected[cycle])

for line in setup.get("lines", {}).get(deck_name, []):
    print(line)
for name, value in setup["figures"].get(deck_name, {}).items():
    if value is not None:
        print(f"{name} = {value}")
sys.exit(setup.get("exit", {}).get(deck_name, 0))
