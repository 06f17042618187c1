"""Rows and instances of a placed block, read from the dump that tools/placement_dump.py writes of an ODB."""

import re
import subprocess
import tempfile
from pathlib import Path

DUMP = Path(__file__).resolve().parent / "placement_dump.py"
STACK_FRAME = re.compile(r"\s*\d+# ")

PLACED = {"PLACED", "FIRM", "LOCKED", "COVER"}
STATUSES = PLACED | {"NONE", "UNPLACED", "SUGGESTED"}
INSTANCE_ORIENTATIONS = ["R0", "MX", "MY", "R180"]
ROW_ORIENTATIONS = {"R0", "R90", "R180", "R270", "MY", "MYR90", "MX", "MXR90"}


class InputError(Exception):
    pass


class Row:
    def __init__(self, name, site, orientation, y, height, x_min, x_max):
        self.name = name
        self.site = site
        self.orientation = orientation
        self.y_min = y
        self.y_max = y + height
        self.x_min = x_min
        self.x_max = x_max


class Instance:
    def __init__(self, name, master, x_min, y_min, x_max, y_max, orientation, status):
        self.name = name
        self.master = master
        self.x_min = x_min
        self.y_min = y_min
        self.x_max = x_max
        self.y_max = y_max
        self.orientation = orientation
        self.status = status

    @property
    def placed(self):
        return self.status in PLACED

    @property
    def height(self):
        return self.y_max - self.y_min

    def covers(self, row):
        return (self.y_min < row.y_max and row.y_min < self.y_max
                and self.x_min < row.x_max and row.x_min < self.x_max)


# dump
def parse_dump(text, source="dump"):
    """Units, rows and instances of a dump, which must close with an end line that counts them."""
    units = None
    rows = []
    instances = []
    row_names = set()
    instance_names = set()
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{source} line {number}"
        if ended:
            raise InputError(f"{where}: text after the end line")
        fields = line.split("\t")
        record = fields[0]

        if record == "units":
            if units is not None or len(fields) != 2:
                raise InputError(f"{where}: expected one units line with one number")
            units = parse_integer(fields[1], where)
            if units <= 0:
                raise InputError(f"{where}: units must be positive")
        elif record == "row":
            rows.append(parse_row(fields, row_names, where))
        elif record == "instance":
            instances.append(parse_instance(fields, instance_names, where))
        elif record == "end":
            if len(fields) != 3:
                raise InputError(f"{where}: expected end, a count of rows and a count of instances")
            row_count, instance_count = (parse_integer(field, where) for field in fields[1:3])
            if (row_count, instance_count) != (len(rows), len(instances)):
                raise InputError(f"{where}: the end line counts {row_count} rows and {instance_count} instances "
                                 f"and the dump holds {len(rows)} and {len(instances)}")
            ended = True
        else:
            raise InputError(f"{where}: cannot parse {line!r}")

    if units is None:
        raise InputError(f"{source}: no units line")
    if not ended:
        raise InputError(f"{source}: no end line; the dump is cut short")
    return units, rows, instances


def parse_row(fields, names, where):
    if len(fields) != 8:
        raise InputError(f"{where}: expected name, site, orientation, y, height and the x range")
    name, site, orientation = fields[1:4]
    if not name or not site:
        raise InputError(f"{where}: empty row name or site")
    if name in names:
        raise InputError(f"{where}: row {name} is listed twice")
    if orientation not in ROW_ORIENTATIONS:
        raise InputError(f"{where}: row {name} has orientation {orientation!r}, which OpenDB does not write")
    y, height, x_min, x_max = (parse_integer(field, where) for field in fields[4:8])
    if height <= 0 or x_max <= x_min:
        raise InputError(f"{where}: row {name} is empty")
    names.add(name)
    return Row(name, site, orientation, y, height, x_min, x_max)


def parse_instance(fields, names, where):
    if len(fields) != 9:
        raise InputError(f"{where}: expected name, master, four coordinates, orientation and status")
    name, master = fields[1], fields[2]
    if not name or not master:
        raise InputError(f"{where}: empty name or master")
    if name in names:
        raise InputError(f"{where}: {name} is listed twice")
    x_min, y_min, x_max, y_max = (parse_integer(field, where) for field in fields[3:7])
    if x_max <= x_min or y_max <= y_min:
        raise InputError(f"{where}: {name} has an empty box")
    orientation, status = fields[7], fields[8]
    if orientation not in INSTANCE_ORIENTATIONS:
        raise InputError(f"{where}: {name} has orientation {orientation}, "
                         f"not one of {', '.join(INSTANCE_ORIENTATIONS)}")
    if status not in STATUSES:
        raise InputError(f"{where}: {name} has placement status {status}")
    names.add(name)
    return Instance(name, master, x_min, y_min, x_max, y_max, orientation, status)


def parse_integer(text, where):
    try:
        return int(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not an integer")


# openroad
def run_dump(odb_path, openroad, timeout):
    """Text of the dump that openroad writes of an ODB; raises InputError where it writes none."""
    if not Path(odb_path).is_file():
        raise InputError(f"{odb_path}: no such file")
    with tempfile.TemporaryDirectory(prefix="placement.") as folder:
        out = Path(folder) / "placement.tsv"
        command = [openroad, "-python", "-no_init", "-exit", str(DUMP), str(odb_path), str(out)]
        try:
            completed = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise InputError(f"{openroad} not found")
        except subprocess.TimeoutExpired:
            raise InputError(f"{openroad} did not dump {odb_path} within {timeout:g} s")
        if completed.returncode != 0:
            # openroad closes a crash with its stack trace, which says less than the lines before it
            said = [line for line in (completed.stdout + completed.stderr).splitlines()
                    if line.strip() and not STACK_FRAME.match(line)]
            tail = "\n".join(said[-5:])
            raise InputError(f"{openroad} exited {completed.returncode} on {odb_path}\n{tail}")
        if not out.is_file():
            raise InputError(f"{openroad} exited 0 on {odb_path} and wrote no dump")
        return out.read_text()
