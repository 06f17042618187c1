"""Netlists, run folders and child processes of the drive bench, its cross-check and the sizing study."""

import os
import re
import signal
import subprocess
import threading
from pathlib import Path

PROGRAM = "benches/drive/drive.py"

CORNER = "tt"
SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")

# simulation
DELAY_LEVEL = 0.5
IDLE_FRACTION = 0.1

# With a 5 ps step limit the delays of inv_8 stay within 0.1% of those with 1 ps.
STEP_PS = 1
MAX_STEP_PS = 5
TIMEOUT_S = 900
SPICE_INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


class BenchError(Exception):
    pass


class ChildFailed(BenchError):
    """A child process that exited with an error or ran out of time, with the CPU seconds it took."""

    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


# netlists

def subckt(path, cell):
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the netlist ({error})")
    opening = re.compile(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", re.IGNORECASE)
    closing = re.compile(r"\s*\.ends\b", re.IGNORECASE)
    for start, line in enumerate(lines):
        if opening.match(line):
            break
    else:
        raise BenchError(f"{path}: no .subckt {cell}")

    ports = line.split()[2:]
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        ports += lines[end].lstrip()[1:].split()
        end += 1
    while end < len(lines) and not closing.match(lines[end]):
        end += 1
    if end == len(lines):
        raise BenchError(f"{path}: .subckt {cell} is never closed by .ends")
    return ports, "\n".join(lines[start:end + 1]) + "\n"


def port_nodes(ports, pair, input_node, output_node, supply_node, where):
    nodes = []
    for port in ports:
        name = port.upper()
        if name == pair.input.upper():
            nodes.append(input_node)
        elif name == pair.output.upper():
            nodes.append(output_node)
        elif name in SUPPLY_PINS:
            nodes.append(supply_node)
        elif name in GROUND_PINS:
            nodes.append("0")
        else:
            raise BenchError(f"{where}: port {port} is neither pin {pair.input}, pin {pair.output} nor a supply")
    for pin in (pair.input, pair.output):
        if pin.upper() not in (port.upper() for port in ports):
            raise BenchError(f"{where}: no port {pin}")
    return nodes


# run folders and child processes

def spice_folder(folder):
    """The folder of one ngspice run, with its .spiceinit; files left by an earlier run are removed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    return folder


def _kill_group(child, expired):
    expired.set()
    try:
        os.killpg(child.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run_child(command, folder, log, where, timeout=TIMEOUT_S, environment=None):
    """Runs command in folder with its output in log, and returns the CPU seconds of the child and of
    every process it waited for. An exit code other than 0 or the time-out raises ChildFailed."""
    with open(log, "wb") as output:
        try:
            child = subprocess.Popen(
                command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=output,
                stderr=subprocess.STDOUT, start_new_session=True)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not on PATH")

    # The child runs in a session of its own, so that the time-out also ends what it started.
    expired = threading.Event()
    timer = threading.Timer(timeout, _kill_group, (child, expired))
    timer.start()
    try:
        _, status, usage = os.wait4(child.pid, 0)
    finally:
        timer.cancel()
    child.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    if expired.is_set():
        raise ChildFailed(f"{where}: {Path(command[0]).name} did not finish within {timeout:g} s; see {log}", cpu)
    if child.returncode != 0:
        raise ChildFailed(f"{where}: {Path(command[0]).name} exited with {child.returncode}; see {log}", cpu)
    return cpu


def run_ngspice(folder, deck, where, timeout=TIMEOUT_S):
    """ngspice's output of one deck in folder, and its CPU seconds."""
    folder = Path(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    log = folder / "ngspice.log"
    cpu = run_child(["ngspice", "-b", deck], folder, log, where, timeout, environment)
    return log.read_bytes().decode("utf-8", errors="replace"), cpu


# the run that made a report

def command_output(command, what, folder):
    try:
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"cannot run {command[0]} for {what} ({error})")
    if completed.returncode != 0:
        raise BenchError(f"{' '.join(command)} failed for {what}: {completed.stderr.strip()}")
    return completed.stdout


def run_commit(root, outputs):
    """The commit of a run, with "+ changes" where the tree differs from it; changes to the run's
    own outputs do not count."""
    commit = command_output(["git", "rev-parse", "--short", "HEAD"], "the run's commit", root).strip()
    excluded = [f":(exclude){Path(path).relative_to(root)}" for path in outputs]
    if command_output(["git", "status", "--porcelain", "--", ".", *excluded], "the run's commit", root).strip():
        commit += " + changes"
    return commit


def ngspice_version(folder):
    version = re.search(r"ngspice-(\d\S*)", command_output(["ngspice", "--version"], "its version", folder))
    if not version:
        raise BenchError("ngspice --version names no version")
    return f"ngspice-{version.group(1)}"


# ngspice output

FATAL = re.compile(
    r"^\s*(?:error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"no such command|unable to open|could not find a valid modelname|is not a valid .* line|"
    r"^\s*undefined parameter|too (?:few|many) parameters for subcircuit", re.IGNORECASE)


def check_output(text, where):
    for number, line in enumerate(text.splitlines(), start=1):
        if FATAL.search(line):
            raise BenchError(f"{where}: ngspice error on output line {number}: {line.strip()}")
