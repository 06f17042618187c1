#!/usr/bin/env python3
# Stands in for ngspice in the characteriser's unit tests. It prints every measurement that
# the deck echoes, each as 1e-10, and spoils one as FAKE_FAULT says: NAME:missing,
# NAME:failed or NAME:garbled. FAKE_FAULT=:crash prints them all and exits with 3.
import os
import re
import sys

deck = open(sys.argv[-1], encoding="utf-8").read()
target, _, kind = os.environ.get("FAKE_FAULT", "").partition(":")
for name in re.findall(r'^echo "(\w+) = \$&m_\w+"$', deck, re.M):
    if name == target and kind == "missing":
        continue
    if name == target and kind == "failed":
        print(f"{name} = failed")
    elif name == target and kind == "garbled":
        print(f"{name} = 1.0e-1x0")
    else:
        print(f"{name} = 1e-10")
if kind == "crash":
    sys.exit(3)
