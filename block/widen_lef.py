#!/usr/bin/env python3
"""Copy the LEF views with one cell made wider by whole sites, for the corner-pair check of a widened cell."""

import argparse
import re
import shutil
import sys
from pathlib import Path

SITE_UM = 0.46


def widen(text, sites):
    pattern = re.compile(r"^(\s*SIZE\s+)(\d+\.\d+)(\s+BY\s+\d+\.\d+\s*;)", re.M)
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise ValueError(f"expected one SIZE statement, found {len(matches)}")
    return pattern.sub(lambda m: f"{m.group(1)}{float(m.group(2)) + sites * SITE_UM:.3f}{m.group(3)}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lef", type=Path, default=Path("views/lef"))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--sites", type=int, default=2)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    source = args.lef / f"{args.cell}.lef"
    if not source.is_file():
        print(f"widen_lef: {source}: no such file", file=sys.stderr)
        return 1
    try:
        text = widen(source.read_text(), args.sites)
    except ValueError as error:
        print(f"widen_lef: {source}: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for lef in args.lef.glob("*.lef"):
        shutil.copy(lef, args.out / lef.name)
    (args.out / source.name).write_text(f"# Made {args.sites} sites wider by block/widen_lef.py\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
