#!/usr/bin/env python3
# Stands in for ngspice in tests/checks/test_sizing_run.py, copied onto PATH as `ngspice`. It answers
# every measurement of a drive bench deck and every current of a saturation deck with a value that the
# bench takes, and spoils one as FAKE_FAULT says: NAME:missing, NAME:failed or NAME:garbled.
# FAKE_FAULT=:crash prints them all and exits with 3.
import os
import re
import sys

deck = open(sys.argv[-1], encoding="utf-8").read()
target, _, kind = os.environ.get("FAKE_FAULT", "").partition(":")

# the output's rail at the end of each edge, from the delay measurement's target edge
rails = {}
for edge, index, sense in re.findall(r"^meas tran delay_(\w+)_(\d+) .* targ \S+ val=\S+ (rise|fall)=1", deck, re.M):
    rails[(edge, index)] = 1.8 if sense == "rise" else 0.0


def value(name):
    if name.startswith("isat_"):
        return 1e-4
    quantity, edge, index = name.split("_")
    if quantity in ("delay", "slew"):
        return 2e-11
    if quantity in ("qin", "qramp"):
        return -3e-14 if edge == "inrise" else 3e-14
    if quantity == "qdd":
        return 1e-14
    if quantity == "idd":
        return -1e-9
    return rails[(edge, index)]


names = re.findall(r"^meas tran (\w+) ", deck, re.M) + re.findall(r'^echo "(isat_\d+) = ', deck, re.M)
for name in names:
    if name == target and kind == "missing":
        continue
    if name == target and kind == "failed":
        print(f"Error: measure  {name}  trig(TRIG) : out of interval")
        print(f" meas tran {name} trig v(out0) val=0.36 rise=1 targ v(out0) val=1.44 rise=1 failed!")
    elif name == target and kind == "garbled":
        print(f"{name} = 1.0e-1x0")
    else:
        print(f"{name} = {value(name):e}")
if kind == "crash":
    sys.exit(3)
