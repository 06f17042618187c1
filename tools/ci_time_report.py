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
SIGNOFF_RUN = "signoff run"


def run_label(relative):
    """The signoff run that a bench folder belongs to, from its path under the run's folder."""
    parts = relative.parts
    if not parts:
        return SIGNOFF_RUN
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


# ORFS flow steps

# GNU time's %E is H:MM:SS from an hour on and M:SS.ss below
FLOW_LINE = re.compile(r"^Elapsed time: (?:(\d+):(\d\d):(\d\d)|(\d+):(\d\d\.\d\d))\[h:\]min:sec\. "
                       r"CPU time: user (\d+\.\d+) sys (\d+\.\d+) \((?:\d+|\?)%\)\. "
                       r"Peak memory: \d+KB\.$")
PARALLEL_RATIO = 1.2


def flow_line_seconds(match):
    hours, long_minutes, long_seconds, short_minutes, short_seconds, user, system = match.groups()
    if hours is None:
        hours, mins, secs = 0, int(short_minutes), float(short_seconds)
    else:
        hours, mins, secs = int(hours), int(long_minutes), float(long_seconds)
        if mins >= 60:
            return None
    if secs >= 60:
        return None
    return hours * 3600 + mins * 60 + secs, float(user) + float(system)


class FlowStage:
    """The timed steps of one ORFS run, from the logs in its log folder."""

    def __init__(self, name, folder):
        self.folder = folder
        self.steps = []
        root = Path(folder)
        if not root.is_dir():
            raise TableError(f"{folder}: no such log folder of stage {name}")
        for log in sorted(root.glob("*.log")):
            found = [(number, line.strip()) for number, line in enumerate(read_lines(log, "flow log"), start=1)
                     if line.strip().startswith("Elapsed time")]
            # every log of the flow, 6_1_merge.log included, ends its step with this line
            if not found:
                raise TableError(f"{log}: no Elapsed time line, so the step did not end or its log is cut")
            if len(found) > 1:
                raise TableError(f"{log}:{found[1][0]}: a second Elapsed time line, after line {found[0][0]}")
            number, line = found[0]
            match = FLOW_LINE.match(line)
            times = flow_line_seconds(match) if match else None
            if times is None:
                raise TableError(f"{log}:{number}: unreadable Elapsed time line {line!r}")
            self.steps.append((log.stem, *times))
        if not self.steps:
            raise TableError(f"{folder}: no log with an Elapsed time line for stage {name}")

    @staticmethod
    def parallel(wall, cpu):
        return cpu > PARALLEL_RATIO * wall

    @classmethod
    def step_seconds(cls, wall, cpu):
        return cpu / SMALL_MACHINE_CORES if cls.parallel(wall, cpu) else wall

    def rest_cpu(self, stage_cpu):
        return max(0.0, stage_cpu - sum(step[2] for step in self.steps))

    def small_machine_seconds(self, stage_cpu):
        steps = sum(self.step_seconds(wall, cpu) for _, wall, cpu in self.steps)
        return steps + self.rest_cpu(stage_cpu) / SMALL_MACHINE_CORES


def read_flows(option, stages):
    flows = {}
    names = {stage[0] for stage in stages}
    for entry in option.split(","):
        name, equals, folder = entry.partition("=")
        name, folder = name.strip(), folder.strip()
        if not equals or not name or not folder:
            raise TableError(f"--flow {option!r}: each entry must be STAGE=FOLDER, got {entry!r}")
        if name in flows:
            raise TableError(f"--flow names stage {name} twice")
        if name not in names:
            raise TableError(f"flow stage {name} is not in the stage table")
        flows[name] = FlowStage(name, folder)
    return flows


def minutes(seconds):
    return f"{seconds / 60:.2f}"


# budget on a small machine

def small_machine_seconds(stage, single_core, flows=()):
    name, wall, cpu, _ = stage
    if name in flows:
        return flows[name].small_machine_seconds(cpu)
    return wall if name in single_core else cpu / SMALL_MACHINE_CORES


def verdict(total_seconds):
    # judged on the figure as printed, so that the mark and the number agree
    if float(minutes(total_seconds)) <= BUDGET_MINUTES:
        return f"within the {BUDGET_MINUTES} minutes"
    return f"over the {BUDGET_MINUTES} minutes"


def runs_on(name, single_core, flows):
    if name in flows:
        return "flow steps"
    return "single-core" if name in single_core else "parallel"


def table_text(stages, single_core, flows=()):
    rows = [f"| stage | wall minutes | CPU minutes | exit | runs on | minutes on {SMALL_MACHINE_CORES} cores |",
            "|---|---:|---:|---:|---|---:|"]
    for stage in stages:
        name, wall, cpu, code = stage
        rows.append(f"| {name} | {minutes(wall)} | {minutes(cpu)} | {code} | {runs_on(name, single_core, flows)} | "
                    f"{minutes(small_machine_seconds(stage, single_core, flows))} |")
    wall = sum(s[1] for s in stages)
    cpu = sum(s[2] for s in stages)
    small = sum(small_machine_seconds(s, single_core, flows) for s in stages)
    rows.append(f"| all | {minutes(wall)} | {minutes(cpu)} | | | {minutes(small)} |")
    return "\n".join(rows)


def budget_text(stages, single_core, cores, flows=()):
    wall = sum(s[1] for s in stages)
    small = sum(small_machine_seconds(s, single_core, flows) for s in stages)
    flow_sentence = ""
    if flows:
        flow_sentence = (
            f"A stage that runs the ORFS flow ({', '.join(flows)}) is counted at the sum of its steps' minutes "
            f"on {SMALL_MACHINE_CORES} cores, as in its own table below, plus the stage's CPU outside the steps "
            f"over {SMALL_MACHINE_CORES}. ")
    return (
        f"CI must end within {BUDGET_MINUTES} minutes on a {SMALL_MACHINE_CORES}-core machine as well as on an "
        f"8-core one. On {SMALL_MACHINE_CORES} cores a parallel stage is counted at its CPU minutes over "
        f"{SMALL_MACHINE_CORES} and a single-core stage at its wall minutes alone, so no stage is counted twice. "
        f"{flow_sentence}"
        f"The stages sum to {minutes(small)} minutes on {SMALL_MACHINE_CORES} cores, {verdict(small)}. "
        f"This run took {minutes(wall)} wall minutes on {cores} cores, {verdict(wall)}.")


def flow_text(flow, stage):
    rows = [f"| step | wall minutes | CPU minutes | runs on | minutes on {SMALL_MACHINE_CORES} cores |",
            "|---|---:|---:|---|---:|"]
    for step, wall, cpu in flow.steps:
        kind = "parallel" if flow.parallel(wall, cpu) else "single-core"
        rows.append(f"| {step} | {minutes(wall)} | {minutes(cpu)} | {kind} | "
                    f"{minutes(flow.step_seconds(wall, cpu))} |")
    rest = flow.rest_cpu(stage[2])
    rows.append(f"| outside the steps | | {minutes(rest)} | | {minutes(rest / SMALL_MACHINE_CORES)} |")
    wall = sum(s[1] for s in flow.steps)
    cpu = sum(s[2] for s in flow.steps) + rest
    rows.append(f"| all | {minutes(wall)} | {minutes(cpu)} | | {minutes(flow.small_machine_seconds(stage[2]))} |")
    return "\n".join(rows)


def flows_text(stages, flows):
    by_name = {stage[0]: stage for stage in stages}
    parts = [
        "## Flow steps",
        "",
        "ORFS times each step of the flow and writes the wall and CPU time at the end of the step's log. "
        f"A step whose CPU time is more than {PARALLEL_RATIO} times its wall time runs on several cores and is "
        f"counted at its CPU minutes over {SMALL_MACHINE_CORES}, any other step at its wall minutes. "
        "The stage's CPU outside the steps, such as the checks that follow the flow, is counted over "
        f"{SMALL_MACHINE_CORES}.",
        "",
    ]
    for name, flow in flows.items():
        parts += [f"### {name}", "", f"Logs of {flow.folder}.", "", flow_text(flow, by_name[name]), ""]
    return parts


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
    signoff stage without its benches. The benches of signoff's own run scale by planned clock
    benches over run ones. A fault's bench runs are counted as measured, because the faults are a
    fixed list whose bench rows run one bench each, whatever the count of benches."""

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
        scaled_cpu = sum(b[3] for b in benches if b[0] == SIGNOFF_RUN)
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
                     scaled_cpu / SMALL_MACHINE_CORES * bench_scale))
        return rows


def projection_text(stages, single_core, benches, projection, flows=()):
    small = sum(small_machine_seconds(s, single_core, flows) for s in stages)
    extra = projection.extra_seconds(stages, single_core, benches)
    rows = [f"| part | added minutes on {SMALL_MACHINE_CORES} cores |", "|---|---:|"]
    rows += [f"| {name} | {minutes(seconds)} |" for name, seconds in extra]
    total = small + sum(seconds for _, seconds in extra)
    rows.append(f"| measured sum | {minutes(small)} |")
    rows.append(f"| projected sum | {minutes(total)} |")
    built, planned = projection.cells
    run, wanted = projection.benches
    if flows:
        block = (f"The block stages ({', '.join(flows)}) are counted as measured and not scaled with the cells, "
                 "because the size of the register bank is fixed by its 256 flip-flops.")
    else:
        block = "The routed block is not built yet and is not in the projection."
    return "\n".join([
        f"The library will have {planned} cells and {wanted} clock benches, against the {built} cells and {run} "
        f"benches of this run. Each stage that works cell by cell ({', '.join(sorted(projection.per_cell))}) is "
        f"scaled by {planned}/{built}, the signoff stage without its benches, and the CPU of the benches in "
        f"signoff's own run by {wanted}/{run}. A fault's bench runs are counted as measured, because the faults "
        f"are a fixed list and a bench row's fault runs its one bench whatever the count of benches. {block}",
        "",
        *rows,
        "",
        f"The projected sum is {minutes(total)} minutes on {SMALL_MACHINE_CORES} cores, {verdict(total)}.",
    ])


def body(stages, single_core, cores, runs, benches=(), projection=None, flows=()):
    parts = [table_text(stages, single_core, flows), "", budget_text(stages, single_core, cores, flows), ""]
    if flows:
        parts += flows_text(stages, flows)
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
        parts += ["## Projection", "", projection_text(stages, single_core, benches, projection, flows), ""]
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


def report(stages, single_core, cores, run, runs, benches=(), projection=None, flows=()):
    return "\n".join([
        FIRST_LINE,
        "# Time of the CI stages",
        "",
        f"The figures below come from {run} on a machine with {cores} cores. CPU time counts every process "
        "that a stage started, so a stage that runs work in parallel shows more CPU than wall time.",
        "",
        body(stages, single_core, cores, runs, benches, projection, flows),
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
    parser.add_argument("--flow", default="", metavar="STAGE=FOLDER,...",
                        help="stages that run the ORFS flow, each with the flow's log folder")
    arguments = parser.parse_args(argv)

    try:
        stages = read_table(arguments.table)
        runs = read_characterisation(arguments.characterise) if arguments.characterise else []
        benches = read_bench_logs(arguments.benches) if arguments.benches else []
        flows = read_flows(arguments.flow, stages) if arguments.flow else {}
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
            scaled_flows = sorted(per_cell & set(flows))
            if scaled_flows:
                raise TableError(f"flow stage {', '.join(scaled_flows)} does not grow with the cells")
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
    both = sorted(single_core & set(flows))
    if both:
        print(f"ci_time_report: stage {', '.join(both)} is given as single-core and as a flow", file=sys.stderr)
        return 2

    cores = os.cpu_count()
    try:
        if arguments.print:
            print(body(stages, single_core, cores, runs, benches, projection, flows), end="")
            return 0
        text = report(stages, single_core, cores, arguments.run, runs, benches, projection, flows)
    except TableError as error:
        print(f"ci_time_report: {error}", file=sys.stderr)
        return 2
    with open(arguments.out, "w", encoding="utf-8") as out:
        out.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
