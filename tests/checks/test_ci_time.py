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
