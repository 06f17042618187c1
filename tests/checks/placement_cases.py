"""ODBs that openroad makes from placement cases, through a DEF written into the test's folder."""

import os
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LEF = ROOT / "views" / "lef"

sys.path.insert(0, str(ROOT / "tools"))

import placement  # noqa: E402

TIMEOUT = 300
DEF_ORIENTATIONS = {"R0": "N", "MX": "FS", "MY": "FN", "R180": "S"}
DEF_STATUSES = {"FIRM": "FIXED", "PLACED": "PLACED"}
SITE = re.compile(r"^SITE\s+(\S+)\s*$(.*?)^END\s+\1\b", re.MULTILINE | re.DOTALL)
SIZE = re.compile(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;")


def kit_lef(name):
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set; the integration tests read the platform's LEFs from it"
    lef = Path(flow) / "platforms" / "sky130hd" / "lef" / name
    assert lef.is_file(), f"{lef} is missing"
    return lef


def our_lef(name):
    lef = LEF / name
    assert lef.is_file(), f"{lef} is missing"
    return lef


def site_sizes(lefs, units):
    """Width and height of every site in the LEFs, in database units."""
    sizes = {}
    for lef in lefs:
        for name, body in SITE.findall(Path(lef).read_text()):
            size = SIZE.search(body)
            assert size, f"{lef}: site {name} has no SIZE"
            width, height = (Fraction(value) * units for value in size.groups())
            assert width.denominator == 1 and height.denominator == 1, f"{lef}: site {name} is off the grid"
            sizes[name] = (int(width), int(height))
    return sizes


def read_case(case):
    return placement.parse_dump(Path(case).read_text(), str(case))


def write_def(case, lefs, folder):
    units, rows, instances = read_case(case)
    sizes = site_sizes(lefs, units)
    x_min = min(item.x_min for item in rows + instances)
    y_min = min(item.y_min for item in rows + instances)
    x_max = max(item.x_max for item in rows + instances)
    y_max = max(item.y_max for item in rows + instances)

    lines = [f"# Written by tests/checks/placement_cases.py from {case}",
             "VERSION 5.8 ;",
             'DIVIDERCHAR "/" ;',
             'BUSBITCHARS "[]" ;',
             f"DESIGN {Path(case).stem} ;",
             f"UNITS DISTANCE MICRONS {units} ;",
             f"DIEAREA ( {x_min} {y_min} ) ( {x_max} {y_max} ) ;",
             ""]

    # rows
    for row in rows:
        assert row.site in sizes, f"{case}: row {row.name} is on site {row.site}, which no LEF defines"
        width, height = sizes[row.site]
        assert row.y_max - row.y_min == height, f"{case}: row {row.name} is not one {row.site} site high"
        sites, rest = divmod(row.x_max - row.x_min, width)
        assert rest == 0, f"{case}: row {row.name} is not a whole number of {row.site} sites"
        lines.append(f"ROW {row.name} {row.site} {row.x_min} {row.y_min} {DEF_ORIENTATIONS[row.orientation]} "
                     f"DO {sites} BY 1 STEP {width} 0 ;")

    # components
    lines += ["", f"COMPONENTS {len(instances)} ;"]
    for instance in instances:
        assert instance.status in DEF_STATUSES, f"{case}: {instance.name} is {instance.status}, not FIRM or PLACED"
        lines.append(f"- {instance.name} {instance.master} + {DEF_STATUSES[instance.status]} "
                     f"( {instance.x_min} {instance.y_min} ) {DEF_ORIENTATIONS[instance.orientation]} ;")
    lines += ["END COMPONENTS", "", "END DESIGN"]

    definition = Path(folder) / f"{Path(case).stem}.def"
    definition.write_text("\n".join(lines) + "\n")
    return definition


def make_odb(tmp_path, case, lefs):
    """An ODB of the case, written by openroad from the LEFs and a DEF of the case."""
    definition = write_def(case, lefs, tmp_path)
    odb = tmp_path / f"{Path(case).stem}.odb"
    script = tmp_path / "make_odb.tcl"
    script.write_text("".join(f"read_lef {{{lef}}}\n" for lef in lefs)
                      + f"read_def {{{definition}}}\nwrite_db {{{odb}}}\n")
    made = subprocess.run(["openroad", "-no_init", "-exit", str(script)],
                          capture_output=True, text=True, timeout=TIMEOUT)
    assert made.returncode == 0, made.stdout + made.stderr
    assert odb.is_file()
    return odb


def contents(units, rows, instances):
    """Units, rows and instances as plain values, in name order, to compare a dump with its case."""
    return (units,
            sorted((row.name, row.site, row.orientation, row.y_min, row.y_max, row.x_min, row.x_max) for row in rows),
            sorted((instance.name, instance.master, instance.x_min, instance.y_min, instance.x_max, instance.y_max,
                    instance.orientation, instance.status) for instance in instances))


def case_contents(case):
    return contents(*read_case(case))


def dump_contents(odb):
    """What the tools read of the ODB, through the shared dump."""
    return contents(*placement.parse_dump(placement.run_dump(odb, "openroad", TIMEOUT), f"dump of {odb}"))
