#!/usr/bin/env python3
"""Writes reports/ci_time.md from the stage table that `make check` leaves."""

import argparse
import math
import os
import sys

FIRST_LINE = "<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->"
BUDGET_MINUTES = 60
SMALL_MACHINE_CORES = 2


class TableError(Exception):
    pass


def read_lines(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read the {what} ({error})")


def seconds(text):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


def read_table(path):
    stages = []
    for number, line in enumerate(read_lines(path, "stage table"), start=1):
        fields = line.split("\t")
        if len(fields) != 4 or not fields[0]:
            raise TableError(f"{path}:{number}: expected stage, wall, cpu and exit code, got {line!r}")
        try:
            wall, cpu, code = seconds(fields[1]), seconds(fields[2]), int(fields[3])
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable or negative figures in {line!r}")
        stages.append((fields[0], wall, cpu, code))
    if not stages:
        raise TableError(f"{path}: the stage table is empty")
    return stages


def read_characterisation(path):
    runs = []
    seen = {}
    for number, line in enumerate(read_lines(path, "characterisation table"), start=1):
        fields = line.split("\t")
        if len(fields) != 4 or not fields[0] or not fields[1]:
            raise TableError(f"{path}:{number}: expected cell, corner, cpu and wall, got {line!r}")
        cell, corner = fields[0], fields[1]
        try:
            cpu, wall = seconds(fields[2]), seconds(fields[3])
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable or negative figures in {line!r}")
        if (cell, corner) in seen:
            raise TableError(f"{path}:{number}: {cell} at {corner} is also on line {seen[cell, corner]}")
        seen[cell, corner] = number
        runs.append((cell, corner, cpu, wall))
    if not runs:
        raise TableError(f"{path}: the characterisation table is empty")
    return runs


def minutes(seconds):
    return f"{seconds / 60:.2f}"


# budget on a small machine

def small_machine_seconds(stage, single_core):
    name, wall, cpu, _ = stage
    return wall if name in single_core else cpu / SMALL_MACHINE_CORES


def verdict(total_seconds):
    # judged on the figure as printed, so that the mark and the number agree
    if float(minutes(total_seconds)) <= BUDGET_MINUTES:
        return f"within the {BUDGET_MINUTES} minutes"
    return f"over the {BUDGET_MINUTES} minutes"


def table_text(stages, single_core):
    rows = [f"| stage | wall minutes | CPU minutes | exit | runs on | minutes on {SMALL_MACHINE_CORES} cores |",
            "|---|---:|---:|---:|---|---:|"]
    for stage in stages:
        name, wall, cpu, code = stage
        runs_on = "single-core" if name in single_core else "parallel"
        rows.append(f"| {name} | {minutes(wall)} | {minutes(cpu)} | {code} | {runs_on} | "
                    f"{minutes(small_machine_seconds(stage, single_core))} |")
    wall = sum(s[1] for s in stages)
    cpu = sum(s[2] for s in stages)
    small = sum(small_machine_seconds(s, single_core) for s in stages)
    rows.append(f"| all | {minutes(wall)} | {minutes(cpu)} | | | {minutes(small)} |")
    return "\n".join(rows)


def budget_text(stages, single_core, cores):
    wall = sum(s[1] for s in stages)
    small = sum(small_machine_seconds(s, single_core) for s in stages)
    return (
        f"CI must end within {BUDGET_MINUTES} minutes on a {SMALL_MACHINE_CORES}-core machine as well as on an "
        f"8-core one. On {SMALL_MACHINE_CORES} cores a parallel stage is counted at its CPU minutes over "
        f"{SMALL_MACHINE_CORES} and a single-core stage at its wall minutes alone, so no stage is counted twice. "
        f"The stages sum to {minutes(small)} minutes on {SMALL_MACHINE_CORES} cores, {verdict(small)}. "
        f"This run took {minutes(wall)} wall minutes on {cores} cores, {verdict(wall)}.")


def characterisation_text(runs):
    rows = ["| cell | corner | CPU minutes | wall minutes |", "|---|---|---:|---:|"]
    for cell, corner, cpu, wall in runs:
        rows.append(f"| {cell} | {corner} | {minutes(cpu)} | {minutes(wall)} |")
    cpu = sum(r[2] for r in runs)
    wall = sum(r[3] for r in runs)
    rows.append(f"| all | | {minutes(cpu)} | {minutes(wall)} |")
    return "\n".join(rows)


def body(stages, single_core, cores, runs):
    parts = [table_text(stages, single_core), "", budget_text(stages, single_core, cores), ""]
    if runs:
        parts += [
            "## Characterisation",
            "",
            "The characteriser times each cell at each corner. These runs belong to the stage that calls the "
            "characteriser and are already counted there, so they are not added to the sums above.",
            "",
            characterisation_text(runs),
            "",
        ]
    return "\n".join(parts)


def report(stages, single_core, cores, run, runs):
    return "\n".join([
        FIRST_LINE,
        "# Time of the CI stages",
        "",
        f"The figures below come from {run} on a machine with {cores} cores. CPU time counts every process "
        "that a stage started, so a stage that runs work in parallel shows more CPU than wall time.",
        "",
        body(stages, single_core, cores, runs),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--print", action="store_true", help="print the tables instead of writing the report")
    parser.add_argument("--out", default="reports/ci_time.md")
    parser.add_argument("--run", default="one `bash .ci/run` in a fresh clone")
    parser.add_argument("--characterise", metavar="FILE", help="the characteriser's times per cell and corner")
    parser.add_argument("--single-core", default="", metavar="STAGE,...", help="stages that run on one core")
    arguments = parser.parse_args(argv)

    try:
        stages = read_table(arguments.table)
        runs = read_characterisation(arguments.characterise) if arguments.characterise else []
    except TableError as error:
        print(f"ci_time_report: {error}", file=sys.stderr)
        return 2
    single_core = {name.strip() for name in arguments.single_core.split(",") if name.strip()}
    unknown = sorted(single_core - {s[0] for s in stages})
    if unknown:
        print(f"ci_time_report: single-core stage {', '.join(unknown)} is not in {arguments.table}", file=sys.stderr)
        return 2

    cores = os.cpu_count()
    if arguments.print:
        print(body(stages, single_core, cores, runs), end="")
        return 0
    with open(arguments.out, "w", encoding="utf-8") as out:
        out.write(report(stages, single_core, cores, arguments.run, runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
