#!/usr/bin/env python3
"""Runs one stage of `make check` and appends its wall and CPU seconds to a table."""

import os
import resource
import subprocess
import sys
import time


def main(argv):
    if len(argv) < 4 or argv[2] != "--":
        print("usage: stage_time.py TABLE STAGE -- COMMAND ...", file=sys.stderr)
        return 2
    table, stage, command = argv[0], argv[1], argv[3:]
    if not stage or any(c.isspace() for c in stage):
        print(f"stage_time: stage name {stage!r} must be one word", file=sys.stderr)
        return 2

    # CPU of every child that was waited for, grandchildren included
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        code = subprocess.call(command)
    except OSError as error:
        print(f"stage_time: {stage}: cannot run {command[0]}: {error}", file=sys.stderr)
        code = 127
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    os.makedirs(os.path.dirname(table) or ".", exist_ok=True)
    with open(table, "a", encoding="utf-8") as out:
        out.write(f"{stage}\t{wall:.1f}\t{cpu:.1f}\t{code}\n")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
