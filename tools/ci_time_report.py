#!/usr/bin/env python3
"""Writes reports/ci_time.md from the stage table that `make check` leaves."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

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


BENCH_CPU = re.compile(r"^bench_cpu_s = (\S+)$")


def run_label(relative):
    """The signoff run that a bench folder belongs to, from its path under the run's folder."""
    parts = relative.parts
    if not parts:
        return "signoff run"
    if parts[0] == "faults" and len(parts) >= 2:
        return "clean copy" if parts[1].startswith("clean") else f"fault {parts[1]}"
    return "/".join(parts)


def read_bench_logs(folder):
    """CPU seconds of every bench run that signoff left under folder, from the bench_cpu_s line
    of each spec/BENCH/CORNER/command.log."""
    root = Path(folder)
    if not root.is_dir():
        raise TableError(f"{folder}: no such folder of signoff's runs")
    runs = []
    for log in sorted(root.rglob("spec/*/*/command.log")):
        corner_folder = log.parent
        bench, corner = corner_folder.parent.name, corner_folder.name
        label = run_label(corner_folder.parent.parent.parent.relative_to(root))
        found = [line for line in read_lines(log, "bench log") if line.startswith("bench_cpu_s")]
        if len(found) != 1:
            raise TableError(f"{log}: {len(found)} bench_cpu_s lines, not one")
        match = BENCH_CPU.match(found[0].strip())
        try:
            cpu = seconds(match.group(1)) if match else None
        except ValueError:
            cpu = None
        if cpu is None:
            raise TableError(f"{log}: unreadable bench_cpu_s line {found[0]!r}")
        runs.append((label, bench, corner, cpu))
    if not runs:
        raise TableError(f"{folder}: no bench log under spec/BENCH/CORNER/command.log")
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


def bench_text(benches):
    rows = ["| run | bench | corner | CPU minutes |", "|---|---|---|---:|"]
    for label, bench, corner, cpu in benches:
        rows.append(f"| {label} | {bench} | {corner} | {minutes(cpu)} |")
    rows.append(f"| all | | | {minutes(sum(b[3] for b in benches))} |")
    return "\n".join(rows)


class Projection:
    """A library of more cells and more clock benches than the run had.

    Stages whose work grows with the cell count scale by planned cells over built cells, the
    signoff stage without its benches. The benches scale by planned clock benches over run ones."""

    def __init__(self, cells_built, cells_planned, benches_run, benches_planned, per_cell):
        if min(cells_built, cells_planned, benches_run, benches_planned) <= 0:
            raise TableError("the projection needs cell and bench counts above 0")
        self.cells = (cells_built, cells_planned)
        self.benches = (benches_run, benches_planned)
        self.per_cell = per_cell

    def extra_seconds(self, stages, single_core, benches):
        """Added minutes on the small machine, as (stage or part, seconds) rows."""
        cell_scale = self.cells[1] / self.cells[0] - 1
        bench_scale = self.benches[1] / self.benches[0] - 1
        bench_cpu = sum(b[3] for b in benches)
        rows = []
        for stage in stages:
            name, _, cpu, _ = stage
            if name not in self.per_cell:
                continue
            own = cpu - bench_cpu if name == "signoff" else cpu
            if own < 0:
                raise TableError(f"the benches' {minutes(bench_cpu)} CPU minutes exceed the signoff stage's")
            if name in single_core:
                base = stage[1] * (own / cpu if cpu else 0.0)
            else:
                base = own / SMALL_MACHINE_CORES
            rows.append((f"{name}, {self.cells[1]} cells", base * cell_scale))
        rows.append((f"clock benches, {self.benches[1]} of them",
                     bench_cpu / SMALL_MACHINE_CORES * bench_scale))
        return rows


def projection_text(stages, single_core, benches, projection):
    small = sum(small_machine_seconds(s, single_core) for s in stages)
    extra = projection.extra_seconds(stages, single_core, benches)
    rows = [f"| part | added minutes on {SMALL_MACHINE_CORES} cores |", "|---|---:|"]
    rows += [f"| {name} | {minutes(seconds)} |" for name, seconds in extra]
    total = small + sum(seconds for _, seconds in extra)
    rows.append(f"| measured sum | {minutes(small)} |")
    rows.append(f"| projected sum | {minutes(total)} |")
    built, planned = projection.cells
    run, wanted = projection.benches
    return "\n".join([
        f"The library will have {planned} cells and {wanted} clock benches, against the {built} cells and {run} "
        f"benches of this run. Each stage that works cell by cell ({', '.join(sorted(projection.per_cell))}) is "
        f"scaled by {planned}/{built}, the signoff stage without its benches, and the benches' CPU by "
        f"{wanted}/{run}. The routed block is not built yet and is not in the projection.",
        "",
        *rows,
        "",
        f"The projected sum is {minutes(total)} minutes on {SMALL_MACHINE_CORES} cores, {verdict(total)}.",
    ])


def body(stages, single_core, cores, runs, benches=(), projection=None):
    parts = [table_text(stages, single_core), "", budget_text(stages, single_core, cores), ""]
    if benches:
        parts += [
            "## Clock benches",
            "",
            "Each TSPC bench run prints the CPU seconds of its ngspice runs, the shared fmax search counted "
            "by the bench that ran it. These runs belong to the signoff stage and are already counted there.",
            "",
            bench_text(benches),
            "",
        ]
    if projection:
        parts += ["## Projection", "", projection_text(stages, single_core, benches, projection), ""]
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


def report(stages, single_core, cores, run, runs, benches=(), projection=None):
    return "\n".join([
        FIRST_LINE,
        "# Time of the CI stages",
        "",
        f"The figures below come from {run} on a machine with {cores} cores. CPU time counts every process "
        "that a stage started, so a stage that runs work in parallel shows more CPU than wall time.",
        "",
        body(stages, single_core, cores, runs, benches, projection),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--print", action="store_true", help="print the tables instead of writing the report")
    parser.add_argument("--out", default="reports/ci_time.md")
    parser.add_argument("--run", default="one `bash .ci/run` in a fresh clone")
    parser.add_argument("--characterise", metavar="FILE", help="the characteriser's times per cell and corner")
    parser.add_argument("--single-core", default="", metavar="STAGE,...", help="stages that run on one core")
    parser.add_argument("--benches", metavar="FOLDER", help="signoff's run folder, whose bench logs give CPU per run")
    parser.add_argument("--project", metavar="BUILT,PLANNED,RUN,WANTED",
                        help="cells built and planned, clock benches run and planned")
    parser.add_argument("--per-cell", default="", metavar="STAGE,...", help="stages whose work grows with the cells")
    arguments = parser.parse_args(argv)

    try:
        stages = read_table(arguments.table)
        runs = read_characterisation(arguments.characterise) if arguments.characterise else []
        benches = read_bench_logs(arguments.benches) if arguments.benches else []
        projection = None
        if arguments.project:
            try:
                counts = [int(field) for field in arguments.project.split(",")]
            except ValueError:
                counts = []
            if len(counts) != 4:
                raise TableError(f"--project {arguments.project!r}: four whole numbers are needed")
            per_cell = {name.strip() for name in arguments.per_cell.split(",") if name.strip()}
            unknown = sorted(per_cell - {s[0] for s in stages})
            if unknown:
                raise TableError(f"per-cell stage {', '.join(unknown)} is not in {arguments.table}")
            if not benches:
                raise TableError("the projection needs the bench logs (--benches)")
            projection = Projection(*counts, per_cell)
    except TableError as error:
        print(f"ci_time_report: {error}", file=sys.stderr)
        return 2
    single_core = {name.strip() for name in arguments.single_core.split(",") if name.strip()}
    unknown = sorted(single_core - {s[0] for s in stages})
    if unknown:
        print(f"ci_time_report: single-core stage {', '.join(unknown)} is not in {arguments.table}", file=sys.stderr)
        return 2

    cores = os.cpu_count()
    try:
        if arguments.print:
            print(body(stages, single_core, cores, runs, benches, projection), end="")
            return 0
        text = report(stages, single_core, cores, arguments.run, runs, benches, projection)
    except TableError as error:
        print(f"ci_time_report: {error}", file=sys.stderr)
        return 2
    with open(arguments.out, "w", encoding="utf-8") as out:
        out.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
