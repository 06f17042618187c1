#!/usr/bin/env python3
"""Copy the LEF views with one cell made wider by whole sites, for the corner-pair check of a widened cell."""

import argparse
import re
import shutil
import sys
from pathlib import Path

SIZE = re.compile(r"^(\s*SIZE\s+)(\d+\.\d+)(\s+BY\s+\d+\.\d+\s*;)", re.M)


def size(text):
    matches = SIZE.findall(text)
    if len(matches) != 1:
        raise ValueError(f"expected one SIZE statement, found {len(matches)}")
    return float(matches[0][1])


def widen(text, sites, site_width):
    return SIZE.sub(lambda m: f"{m.group(1)}{float(m.group(2)) + sites * site_width:.3f}{m.group(3)}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lef", type=Path, default=Path("views/lef"))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--sites", type=int, default=2)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    source = args.lef / f"{args.cell}.lef"
    site = args.lef / "widedrive_site.lef"
    try:
        site_width = size(site.read_text())
        text = source.read_text()
        size(text)
    except (OSError, ValueError) as error:
        print(f"widen_lef: {error}", file=sys.stderr)
        return 1
    text = widen(text, args.sites, site_width)
    args.out.mkdir(parents=True, exist_ok=True)
    for lef in args.lef.glob("*.lef"):
        shutil.copy(lef, args.out / lef.name)
    (args.out / source.name).write_text(f"# Made {args.sites} sites wider by block/widen_lef.py\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
