#!/usr/bin/env python3
"""Writes reports/ci_time.md from the stage table that `make check` leaves."""

import argparse
import os
import sys

FIRST_LINE = "<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->"


class TableError(Exception):
    pass


def read_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read the stage table ({error})")
    stages = []
    for number, line in enumerate(lines, start=1):
        fields = line.split("\t")
        if len(fields) != 4:
            raise TableError(f"{path}:{number}: expected stage, wall, cpu and exit code, got {line!r}")
        try:
            wall, cpu, code = float(fields[1]), float(fields[2]), int(fields[3])
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable figures in {line!r}")
        if wall < 0 or cpu < 0:
            raise TableError(f"{path}:{number}: negative time in {line!r}")
        stages.append((fields[0], wall, cpu, code))
    if not stages:
        raise TableError(f"{path}: the stage table is empty")
    return stages


def minutes(seconds):
    return f"{seconds / 60:.2f}"


def table_text(stages):
    rows = ["| stage | wall minutes | CPU minutes | exit |", "|---|---:|---:|---:|"]
    for stage, wall, cpu, code in stages:
        rows.append(f"| {stage} | {minutes(wall)} | {minutes(cpu)} | {code} |")
    wall = sum(s[1] for s in stages)
    cpu = sum(s[2] for s in stages)
    rows.append(f"| all | {minutes(wall)} | {minutes(cpu)} | |")
    return "\n".join(rows)


def report(stages, cores, run):
    return "\n".join([
        FIRST_LINE,
        "# Time of the CI stages",
        "",
        f"The figures below come from {run} on a machine with {cores} cores. CPU time counts every process "
        "that a stage started, so a stage that runs work in parallel shows more CPU than wall time.",
        "",
        table_text(stages),
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--print", action="store_true", help="print the table instead of writing the report")
    parser.add_argument("--out", default="reports/ci_time.md")
    parser.add_argument("--run", default="one `bash .ci/run` in a fresh clone")
    arguments = parser.parse_args(argv)
    try:
        stages = read_table(arguments.table)
    except TableError as error:
        print(f"ci_time_report: {error}", file=sys.stderr)
        return 2
    if arguments.print:
        print(table_text(stages))
        return 0
    with open(arguments.out, "w", encoding="utf-8") as out:
        out.write(report(stages, os.cpu_count(), arguments.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
