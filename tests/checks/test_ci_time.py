"""Tests of the stage timer and its report."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TIMER = ROOT / "tools" / "stage_time.py"
REPORT = ROOT / "tools" / "ci_time_report.py"


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True)


def test_timer_counts_child_cpu_and_wall(tmp_path):
    table = tmp_path / "times.tsv"
    busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"
    assert run(TIMER, table, "busy", "--", sys.executable, "-c", busy).returncode == 0
    stage, wall, cpu, code = table.read_text().split("\t")
    assert stage == "busy" and code.strip() == "0"
    assert float(cpu) >= 0.3 and float(wall) >= 0.3


def test_timer_passes_on_failure_and_records_it(tmp_path):
    table = tmp_path / "times.tsv"
    assert run(TIMER, table, "fails", "--", sys.executable, "-c", "raise SystemExit(3)").returncode == 3
    assert table.read_text().split("\t")[3].strip() == "3"


def test_timer_missing_command_fails(tmp_path):
    table = tmp_path / "times.tsv"
    assert run(TIMER, table, "missing", "--", tmp_path / "no-such-program").returncode == 127


def test_report_sums_stages(tmp_path):
    table = tmp_path / "times.tsv"
    table.write_text("generator\t60.0\t300.0\t0\nsignoff\t120.0\t600.0\t0\n")
    out = tmp_path / "ci_time.md"
    assert run(REPORT, table, "--out", out).returncode == 0
    text = out.read_text()
    assert text.startswith("<!-- Written by tools/ci_time_report.py")
    assert "| all | 3.00 | 15.00 | |" in text


def test_report_refuses_garbled_and_missing_tables(tmp_path):
    garbled = tmp_path / "garbled.tsv"
    garbled.write_text("generator\t60.0\tlots\t0\n")
    result = run(REPORT, garbled, "--print")
    assert result.returncode == 2 and "garbled.tsv:1" in result.stderr
    assert run(REPORT, tmp_path / "absent.tsv", "--print").returncode == 2
    empty = tmp_path / "empty.tsv"
    empty.write_text("")
    assert run(REPORT, empty, "--print").returncode == 2
    not_a_number = tmp_path / "nan.tsv"
    not_a_number.write_text("generator\t60.0\t300.0\t0\nsignoff\tnan\t600.0\t0\n")
    result = run(REPORT, not_a_number, "--print")
    assert result.returncode == 2 and "nan.tsv:2" in result.stderr


# budget on 2 cores

def stage_lines(*stages):
    return "".join(f"{name}\t{wall}\t{cpu}\t0\n" for name, wall, cpu in stages)


def printed(tmp_path, stages, *options):
    table = tmp_path / "times.tsv"
    table.write_text(stage_lines(*stages))
    result = run(REPORT, table, "--print", *options)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_budget_counts_parallel_cpu_over_two_and_single_core_wall(tmp_path):
    stages = [("generator", 60.0, 300.0), ("check-py", 600.0, 590.0), ("extract", 120.0, 30.0)]
    text = printed(tmp_path, stages, "--single-core", "check-py")
    assert "| generator | 1.00 | 5.00 | 0 | parallel | 2.50 |" in text
    assert "| check-py | 10.00 | 9.83 | 0 | single-core | 10.00 |" in text
    assert "| extract | 2.00 | 0.50 | 0 | parallel | 0.25 |" in text
    assert "| all | 13.00 | 15.33 | | | 12.75 |" in text
    assert "The stages sum to 12.75 minutes on 2 cores, within the 60 minutes." in text

    text = printed(tmp_path, stages)
    assert "| check-py | 10.00 | 9.83 | 0 | parallel | 4.92 |" in text
    assert "The stages sum to 7.67 minutes on 2 cores" in text


def test_budget_at_60_minutes_is_within_and_just_past_is_over(tmp_path):
    # the single-core stage's CPU, if it were also counted, would take the first sum over
    within = [("signoff", 1000.0, 7000.0), ("unit", 100.0, 100.0)]
    text = printed(tmp_path, within, "--single-core", "unit")
    assert "The stages sum to 60.00 minutes on 2 cores, within the 60 minutes." in text

    past = [("signoff", 1000.0, 7000.0), ("unit", 100.6, 100.0)]
    text = printed(tmp_path, past, "--single-core", "unit")
    assert "The stages sum to 60.01 minutes on 2 cores, over the 60 minutes." in text


def test_wall_of_the_run_is_judged_too(tmp_path):
    text = printed(tmp_path, [("signoff", 3600.6, 3600.0)])
    assert "This run took 60.01 wall minutes" in text and text.rstrip().endswith("over the 60 minutes.")


def test_single_core_stage_must_be_in_the_table(tmp_path):
    table = tmp_path / "times.tsv"
    table.write_text(stage_lines(("generator", 60.0, 300.0)))
    result = run(REPORT, table, "--print", "--single-core", "generator,untit")
    assert result.returncode == 2 and "single-core stage untit is not in" in result.stderr


# characterisation

def test_characterisation_is_listed_and_not_added_to_the_sums(tmp_path):
    table = tmp_path / "times.tsv"
    table.write_text(stage_lines(("lib", 120.0, 900.0)))
    times = tmp_path / "characterise.tsv"
    times.write_text("widedrive__inv_8\ttt_025C_1v80\t420.0\t60.0\n"
                     "widedrive__inv_8\tss_100C_1v60\t480.0\t66.0\n")
    out = tmp_path / "ci_time.md"
    assert run(REPORT, table, "--out", out, "--characterise", times).returncode == 0
    text = out.read_text()
    assert "| widedrive__inv_8 | tt_025C_1v80 | 7.00 | 1.00 |" in text
    assert "| widedrive__inv_8 | ss_100C_1v60 | 8.00 | 1.10 |" in text
    assert "| all | | 15.00 | 2.10 |" in text
    assert "The stages sum to 7.50 minutes on 2 cores" in text


GARBLED = {
    "three_fields": "widedrive__inv_8\ttt_025C_1v80\t420.0\n",
    "word": "widedrive__inv_8\ttt_025C_1v80\tlots\t60.0\n",
    "negative": "widedrive__inv_8\ttt_025C_1v80\t420.0\t-1.0\n",
    "nan": "widedrive__inv_8\ttt_025C_1v80\tnan\t60.0\n",
    "no_corner": "widedrive__inv_8\t\t420.0\t60.0\n",
    "spaces": "widedrive__inv_8 tt_025C_1v80 420.0 60.0\n",
    "twice": "widedrive__inv_8\ttt_025C_1v80\t420.0\t60.0\nwidedrive__inv_8\ttt_025C_1v80\t421.0\t60.0\n",
}


def test_report_refuses_garbled_characterisation(tmp_path):
    table = tmp_path / "times.tsv"
    table.write_text(stage_lines(("lib", 120.0, 900.0)))
    for name, text in GARBLED.items():
        times = tmp_path / f"{name}.tsv"
        times.write_text(text)
        result = run(REPORT, table, "--print", "--characterise", times)
        line = text.count("\n")
        assert result.returncode == 2 and f"{name}.tsv:{line}:" in result.stderr, name


def test_report_refuses_empty_and_missing_characterisation(tmp_path):
    table = tmp_path / "times.tsv"
    table.write_text(stage_lines(("lib", 120.0, 900.0)))
    empty = tmp_path / "empty.tsv"
    empty.write_text("")
    result = run(REPORT, table, "--print", "--characterise", empty)
    assert result.returncode == 2 and "characterisation table is empty" in result.stderr
    result = run(REPORT, table, "--print", "--characterise", tmp_path / "absent.tsv")
    assert result.returncode == 2 and "cannot read the characterisation table" in result.stderr


# clock benches and the projection

def bench_log(folder, bench, corner, text):
    log = folder / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def bench_folder(tmp_path, first="bench_cpu_s = 90\n", second="bench_cpu_s = 30\n"):
    folder = tmp_path / "widedrive"
    bench_log(folder, "tspc_clkbuf_16", "tt_025C_1v80", "cs_ff = 250\n" + first)
    bench_log(folder, "tspc_clkinv_16", "tt_025C_1v80", second)
    bench_log(folder / "faults" / "tspc_slow_clock_edge" / "run", "tspc_clkbuf_16", "tt_025C_1v80", "bench_cpu_s = 60\n")
    return folder


def test_bench_runs_are_listed_by_run(tmp_path):
    table = tmp_path / "times.tsv"
    table.write_text("signoff\t120.0\t600.0\t0\n")
    result = run(REPORT, table, "--print", "--benches", bench_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "| signoff run | tspc_clkbuf_16 | tt_025C_1v80 | 1.50 |" in result.stdout
    assert "| fault tspc_slow_clock_edge | tspc_clkbuf_16 | tt_025C_1v80 | 1.00 |" in result.stdout
    assert "| all | | | 3.00 |" in result.stdout


def test_bench_log_without_or_with_a_garbled_cpu_line_is_refused(tmp_path):
    table = tmp_path / "times.tsv"
    table.write_text("signoff\t120.0\t600.0\t0\n")
    for second in ("cs_ff = 250\n", "bench_cpu_s = lots\n", "bench_cpu_s = 3\nbench_cpu_s = 3\n"):
        folder = bench_folder(tmp_path / second.split()[0] / str(len(second)), second=second)
        result = run(REPORT, table, "--print", "--benches", folder)
        assert result.returncode == 2 and "tspc_clkinv_16" in result.stderr
    result = run(REPORT, table, "--print", "--benches", tmp_path / "absent")
    assert result.returncode == 2


def projected(tmp_path, signoff_cpu, project="4,11,2,4"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    table = tmp_path / "times.tsv"
    table.write_text(f"characterise\t30.0\t120.0\t0\nsignoff\t120.0\t{signoff_cpu}\t0\n")
    return run(REPORT, table, "--print", "--benches", bench_folder(tmp_path), "--project", project,
               "--per-cell", "characterise,signoff")


def test_projection_scales_cells_and_benches(tmp_path):
    # measured: 120/2 + 600/2 = 360 s. Cells 11/4: (120/2) * 7/4 = 105 s and ((600 - 180)/2) * 7/4 = 367.5 s.
    # Benches 4/2: the signoff run's 120 s over 2 times 1 = 60 s; the fault's 60 s is not scaled.
    # Projected 892.5 s = 14.875 minutes.
    result = projected(tmp_path, 600.0)
    assert result.returncode == 0, result.stderr
    assert "| characterise, 11 cells | 1.75 |" in result.stdout
    assert "| signoff, 11 cells | 6.12 |" in result.stdout
    assert "| clock benches, 4 of them | 1.00 |" in result.stdout
    assert "| projected sum | 14.88 |" in result.stdout


def test_projection_just_past_60_minutes_is_over(tmp_path):
    # signoff CPU s gives 60 + s/2 + 105 + (s - 180)/2 * 7/4 + 60 = 67.5 + 1.375 s seconds;
    # s = 2567 gives 3597.125 s and s = 2570 gives 3601.25 s
    inside = projected(tmp_path / "inside", 2567.0)
    assert "projected sum | 59.95 |" in inside.stdout and "within the 60 minutes" in inside.stdout.split("projected sum is")[1]
    past = projected(tmp_path / "past", 2570.0)
    assert "projected sum | 60.02 |" in past.stdout and "over the 60 minutes" in past.stdout.split("projected sum is")[1]


def test_only_the_signoff_runs_benches_scale(tmp_path):
    # the fault's run made heavier than both of signoff's together leaves the projected benches alone
    folder = bench_folder(tmp_path)
    bench_log(folder / "faults" / "tspc_slow_clock_edge" / "run", "tspc_clkbuf_16", "tt_025C_1v80", "bench_cpu_s = 600\n")
    table = tmp_path / "times.tsv"
    table.write_text("signoff\t120.0\t1200.0\t0\n")
    result = run(REPORT, table, "--print", "--benches", folder, "--project", "4,4,2,4", "--per-cell", "signoff")
    assert result.returncode == 0, result.stderr
    assert "| clock benches, 4 of them | 1.00 |" in result.stdout


def test_projection_needs_counts_and_bench_logs(tmp_path):
    assert projected(tmp_path / "short", 600.0, project="4,11,2").returncode == 2
    assert projected(tmp_path / "zero", 600.0, project="4,11,0,4").returncode == 2
    table = tmp_path / "times.tsv"
    table.write_text("signoff\t120.0\t600.0\t0\n")
    result = run(REPORT, table, "--print", "--project", "4,11,2,4", "--per-cell", "signoff")
    assert result.returncode == 2 and "--benches" in result.stderr
    result = run(REPORT, table, "--print", "--benches", bench_folder(tmp_path), "--project", "4,11,2,4",
                 "--per-cell", "extract")
    assert result.returncode == 2 and "extract" in result.stderr


# ORFS flow steps

CASES = ROOT / "tests" / "cases" / "ci_time"


def flow_folder(folder, *cases):
    """Copy saved log excerpts into folder under their ORFS names (.gitignore keeps *.log out of the tree)."""
    folder.mkdir(parents=True, exist_ok=True)
    for case in cases:
        (folder / case.name.removesuffix(".txt")).write_text(case.read_text())
    return folder


def flow_run(tmp_path, folder, block_cpu=15000.0, *options):
    table = tmp_path / "times.tsv"
    table.write_text(stage_lines(("generator", 60.0, 300.0), ("block", 3900.0, block_cpu)))
    return run(REPORT, table, "--print", "--flow", f"block={folder}", *options)


def test_flow_steps_in_both_elapsed_forms(tmp_path):
    # steps: yosys 1.83 s on one core, place_gp 318.36 CPU s, route 1:02:03 and 14430 CPU s.
    # On 2 cores 1.83 + 159.18 + 7215 = 7376.01 s, and the rest of the stage 15000 - 14750.19 = 249.81 s over 2
    folder = flow_folder(tmp_path / "logs", *sorted((CASES / "flow").glob("*.txt")))
    result = flow_run(tmp_path, folder)
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "| 1_2_yosys | 0.03 | 0.03 | single-core | 0.03 |" in text
    assert "| 3_3_place_gp | 0.94 | 5.31 | parallel | 2.65 |" in text
    assert "| 5_2_route | 62.05 | 240.50 | parallel | 120.25 |" in text
    assert "| outside the steps | | 4.16 | | 2.08 |" in text
    assert "| all | 63.02 | 250.00 | | 125.02 |" in text
    assert "| block | 65.00 | 250.00 | 0 | flow steps | 125.02 |" in text
    assert "| all | 66.00 | 255.00 | | | 127.52 |" in text
    assert "A stage that runs the ORFS flow (block) is counted at the sum of its steps' minutes" in text
    assert "The stages sum to 127.52 minutes on 2 cores, over the 60 minutes." in text


def test_flow_stage_cpu_under_its_steps_adds_nothing(tmp_path):
    folder = flow_folder(tmp_path / "logs", *sorted((CASES / "flow").glob("*.txt")))
    result = flow_run(tmp_path, folder, 14000.0)
    assert result.returncode == 0, result.stderr
    assert "| outside the steps | | 0.00 | | 0.00 |" in result.stdout
    assert "| block | 65.00 | 233.33 | 0 | flow steps | 122.93 |" in result.stdout


def test_flow_step_just_over_the_ratio_is_parallel(tmp_path):
    # every step 100 s of wall, with 119.99, 120.00 and 120.01 CPU s
    folder = flow_folder(tmp_path / "logs", *sorted((CASES / "ratio").glob("*.txt")))
    result = flow_run(tmp_path, folder, 360.0)
    assert result.returncode == 0, result.stderr
    assert "| 2_1_floorplan | 1.67 | 2.00 | single-core | 1.67 |" in result.stdout
    assert "| 2_2_floorplan_macro | 1.67 | 2.00 | single-core | 1.67 |" in result.stdout
    assert "| 3_1_place_gp_skip_io | 1.67 | 2.00 | parallel | 1.00 |" in result.stdout
    assert "| block | 65.00 | 6.00 | 0 | flow steps | 4.33 |" in result.stdout


def test_flow_log_with_a_garbled_line_is_refused(tmp_path):
    good = sorted((CASES / "flow").glob("*.txt"))
    cases = sorted((CASES / "garbled").glob("*.txt"))
    assert len(cases) == 6
    for case in cases:
        folder = flow_folder(tmp_path / case.stem, *good, case)
        result = flow_run(tmp_path, folder)
        line = 13 if case.name.startswith("twice") else 10
        assert result.returncode == 2 and f"{case.stem}:{line}:" in result.stderr, case.name


def test_flow_step_without_its_line_is_refused(tmp_path):
    folder = flow_folder(tmp_path / "logs", *sorted((CASES / "flow").glob("*.txt")), CASES / "cut" / "3_5_place_dp.log.txt")
    result = flow_run(tmp_path, folder)
    assert result.returncode == 2 and "3_5_place_dp.log: no Elapsed time line" in result.stderr


def test_flow_folder_empty_or_missing_is_refused(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    (empty / "1_synth.json").write_text("{}\n")
    result = flow_run(tmp_path, empty)
    assert result.returncode == 2 and "no log with an Elapsed time line for stage block" in result.stderr
    result = flow_run(tmp_path, tmp_path / "absent")
    assert result.returncode == 2 and "no such log folder of stage block" in result.stderr


def test_flow_option_is_checked_against_the_stages(tmp_path):
    folder = flow_folder(tmp_path / "logs", *sorted((CASES / "flow").glob("*.txt")))
    table = tmp_path / "times.tsv"
    table.write_text(stage_lines(("generator", 60.0, 300.0), ("block", 3900.0, 15000.0)))
    for option, message in [(f"blok={folder}", "flow stage blok is not in"),
                            ("block", "each entry must be STAGE=FOLDER"),
                            (f"block={folder},block={folder}", "names stage block twice")]:
        result = run(REPORT, table, "--print", "--flow", option)
        assert result.returncode == 2 and message in result.stderr, option
    result = run(REPORT, table, "--print", "--flow", f"block={folder}", "--single-core", "block")
    assert result.returncode == 2 and "single-core and as a flow" in result.stderr


def test_flow_stage_is_written_and_not_scaled_in_the_projection(tmp_path):
    folder = flow_folder(tmp_path / "logs", *sorted((CASES / "flow").glob("*.txt")))
    table = tmp_path / "times.tsv"
    table.write_text("signoff\t120.0\t600.0\t0\nblock\t3900.0\t15000.0\t0\n")
    benches = bench_folder(tmp_path)
    out = tmp_path / "ci_time.md"
    result = run(REPORT, table, "--out", out, "--flow", f"block={folder}", "--benches", benches,
                 "--project", "4,11,2,4", "--per-cell", "signoff")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "### block" in text and "| 5_2_route | 62.05 | 240.50 | parallel | 120.25 |" in text
    assert "The block stages (block) are counted as measured and not scaled with the cells" in text
    assert "| block, 11 cells |" not in text
    # 300 s of signoff and 7500.915 s of the block
    assert "| measured sum | 130.02 |" in text
    result = run(REPORT, table, "--print", "--flow", f"block={folder}", "--benches", benches,
                 "--project", "4,11,2,4", "--per-cell", "signoff,block")
    assert result.returncode == 2 and "flow stage block does not grow with the cells" in result.stderr
