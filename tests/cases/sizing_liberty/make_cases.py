#!/usr/bin/env python3
"""Writes the made-up study tables, sizing file and Liberty that tests/checks/test_sizing_liberty.py reads."""

import argparse
from dataclasses import dataclass
from pathlib import Path

WRITER = "tests/cases/sizing_liberty/make_cases.py"
NOTICE = f"Written by {WRITER}: made-up figures for the tests of tools/sizing_liberty.py; do not edit."

MIDDLE = 3
OTHER_TRANSITION = 2

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
STUDY = {"cell_rise": "tplh_ps", "cell_fall": "tphl_ps", "rise_transition": "rise_ps",
         "fall_transition": "fall_ps", "rise_power": "energy_rise_fj", "fall_power": "energy_fall_fj"}


@dataclass
class Cell:
    name: str
    output: str
    function: str
    transitions: list
    loads: list
    middle: dict          # table entries at the middle grid point, ns and pJ
    rise_capacitance: float
    fall_capacitance: float
    chosen: str
    others: dict          # candidate name and verdict
    study_fall_energy_fj: float = None


# The edges differ by well over 2% in every pair, so a swap shows. buf_8's fall energy is
# under 1 fJ, and the study's figure for it passes by the 0.5 fJ floor alone.
CELLS = [
    Cell("widedrive__inv_8", "Y", "(!A)",
         [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
         [0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547],
         {"cell_rise": 0.0739935, "cell_fall": 0.0443136, "rise_transition": 0.0555684,
          "fall_transition": 0.038987, "rise_power": 0.05248, "fall_power": -0.0138228},
         0.0187229, 0.0185572, "n10", {"n11": "kept"}),
    Cell("widedrive__buf_8", "X", "(A)",
         [0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0],
         [0.0005, 0.00190548, 0.00726167, 0.0276739, 0.105464, 0.401917, 1.53169],
         {"cell_rise": 0.1404050, "cell_fall": 0.1975340, "rise_transition": 0.0519378,
          "fall_transition": 0.0726261, "rise_power": 0.0675276, "fall_power": 0.0008},
         0.0067988, 0.0062792, "f4", {"f3": "refused", "f5": "failed"}, study_fall_energy_fj=0.45),
]

# The study's figures: the chosen candidate's extracted rows 0.4% off the Liberty, and every
# other row far enough off that a check reading it fails.
CHOSEN = 1.004
SCHEMATIC = 0.85
OTHER_CANDIDATE = 1.08
KIT = 1.15
CAPACITANCE_AT_LIGHTEST = 1.012
CAPACITANCE_ELSEWHERE = 1.25

ENTRIES = {
    # study side: nfets written out, source_tabs none; the sizing file leaves both to their defaults
    "widedrive__inv_8": dict(fingers="10", nfets="10", wn="0.465", wp="0.825", first_fingers="-", first_nfets="-",
                             first_wn="-", first_wp="-", gate_contacts="both", strap="met1", source_tabs="none"),
    # study side: first_nfets left empty; the sizing file gives nfets and source_tabs
    "widedrive__buf_8": dict(fingers="10", nfets="9", wn="0.465", wp="0.825", first_fingers="4", first_nfets="-",
                             first_wn="0.465", first_wp="0.655", gate_contacts="both", strap="met1",
                             source_tabs="met1"),
}

SIZING = f"""# {NOTICE}

[widedrive__inv_8]
fingers = 10
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"

[widedrive__buf_8]
fingers = 10
nfets = 9
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"
source_tabs = "met1"

[widedrive__buf_8.first]
fingers = 4
wn = 0.465
wp = 0.655
"""


def entry(cell, kind, i, j):
    # timing and energy grow by a quarter for each step of input transition and 60% for each
    # step of load, so a figure read at a wrong grid point is far off
    return cell.middle[kind] * 1.25 ** (i - MIDDLE) * 1.6 ** (j - MIDDLE)


# Liberty

def numbers(values):
    return ", ".join(f"{value:.10f}" for value in values)


def table(cell, kind, template):
    rows = ", \\\n                        ".join(
        f'"{numbers(entry(cell, kind, i, j) for j in range(len(cell.loads)))}"' for i in range(len(cell.transitions)))
    return (f'                {kind} ("{template}") {{\n'
            f'                    index_1("{numbers(cell.transitions)}");\n'
            f'                    index_2("{numbers(cell.loads)}");\n'
            f'                    values({rows});\n'
            '                }\n')


def cell_text(cell):
    power = "".join(table(cell, kind, "power_outputs_1") for kind in POWER)
    timing = "".join(table(cell, kind, "del_1_7_7") for kind in TIMING)
    return (f'    cell ("{cell.name}") {{\n'
            '        pin ("A") {\n'
            f'            capacitance : {(cell.rise_capacitance + cell.fall_capacitance) / 2:.10f};\n'
            '            direction : "input";\n'
            f'            fall_capacitance : {cell.fall_capacitance:.10f};\n'
            f'            rise_capacitance : {cell.rise_capacitance:.10f};\n'
            '        }\n'
            f'        pin ("{cell.output}") {{\n'
            '            direction : "output";\n'
            f'            function : "{cell.function}";\n'
            '            internal_power () {\n'
            '                related_pin : "A";\n'
            f'{power}'
            '            }\n'
            '            timing () {\n'
            '                related_pin : "A";\n'
            f'{timing}'
            '                timing_type : "combinational";\n'
            '            }\n'
            '        }\n'
            '    }\n')


def liberty_text():
    return (f'/* {NOTICE} */\n'
            'library ("small_tt_025C_1v80") {\n'
            '    time_unit : "1ns";\n'
            '    voltage_unit : "1V";\n'
            '    current_unit : "1mA";\n'
            '    capacitive_load_unit(1.0000000000, "pf");\n'
            f'{"".join(cell_text(cell) for cell in CELLS)}'
            '}\n')


# study tables

FIGURE_HEADER = ("cell", "candidate", "name", "netlist", "transition_ps", "load_pf", "tplh_ps", "tphl_ps", "rise_ps",
                 "fall_ps", "cin_rise_ff", "cin_fall_ff", "cin_ramp_rise_ff", "cin_ramp_fall_ff", "energy_rise_fj",
                 "energy_fall_fj")

ENTRY_HEADER = ("cell", "candidate", "name", "fingers", "nfets", "wn", "wp", "first_fingers", "first_nfets",
                "first_wn", "first_wp", "gate_contacts", "strap", "source_tabs", "sites", "area_um2",
                "pull_down_ua", "pull_up_ua", "verdict", "reason")


def figure(value):
    return f"{value:.7g}"


def figure_row(cell, candidate, name, netlist, i, j, scale):
    figures = {STUDY[kind]: 1000 * entry(cell, kind, i, j) * scale for kind in TIMING + POWER}
    if cell.study_fall_energy_fj is not None:
        figures["energy_fall_fj"] = cell.study_fall_energy_fj * scale / CHOSEN

    # input capacitance as the chosen candidate's at the lightest load, times the row's own
    # factor against the chosen candidate's
    offset = CAPACITANCE_AT_LIGHTEST if j == 0 and i == MIDDLE else CAPACITANCE_ELSEWHERE
    for edge in ("rise", "fall"):
        capacitance = 1000 * getattr(cell, f"{edge}_capacitance") * offset * scale / CHOSEN
        figures[f"cin_ramp_{edge}_ff"] = capacitance
        figures[f"cin_{edge}_ff"] = capacitance * 1.05
    figures.update(transition_ps=1000 * cell.transitions[i], load_pf=cell.loads[j])
    fields = [cell.name, candidate, name, netlist] + [figure(figures[column]) for column in FIGURE_HEADER[4:]]
    return "\t".join(fields)


def figures_text():
    lines = [f"# written by {WRITER}; made-up figures", "\t".join(FIGURE_HEADER)]
    for cell in CELLS:
        loads = range(len(cell.loads))
        for j in loads:
            lines.append(figure_row(cell, cell.chosen, cell.name, "extracted", MIDDLE, j, CHOSEN))
        for j in loads:
            lines.append(figure_row(cell, cell.chosen, cell.name, "extracted", OTHER_TRANSITION, j, CHOSEN))
        for j in loads:
            lines.append(figure_row(cell, cell.chosen, cell.name, "schematic", MIDDLE, j, SCHEMATIC))
        for candidate, verdict in cell.others.items():
            if verdict != "failed":
                for j in loads:
                    lines.append(figure_row(cell, candidate, cell.name, "extracted", MIDDLE, j, OTHER_CANDIDATE))
        kit = cell.name.replace("widedrive__", "sky130_fd_sc_hd__")
        for j in loads:
            lines.append(figure_row(cell, "kit", kit, "extracted", MIDDLE, j, KIT))
    return "\n".join(lines) + "\n"


def entry_row(cell, candidate, fields, verdict, reason):
    fields = dict(fields, cell=cell.name, candidate=candidate, verdict=verdict, reason=reason or "-")
    if verdict == "reference":
        fields["name"] = cell.name.replace("widedrive__", "sky130_fd_sc_hd__")
    else:
        fields.update(name=cell.name, sites="6", area_um2="15.0144", pull_down_ua="2418", pull_up_ua="1540")
    return "\t".join(fields.get(column, "-") for column in ENTRY_HEADER)


def entries_text():
    lines = [f"# written by {WRITER}; made-up candidates", "\t".join(ENTRY_HEADER)]
    reasons = {"kept": "", "refused": "pull-down 2310 uA under the kit's 2369 uA", "failed": "build: made-up failure"}
    for cell in CELLS:
        chosen = ENTRIES[cell.name]
        lines.append(entry_row(cell, cell.chosen, chosen, "chosen", ""))
        for candidate, verdict in cell.others.items():
            other = dict(chosen, fingers=str(int(chosen["fingers"]) + 1), nfets=str(int(chosen["nfets"]) + 1))
            lines.append(entry_row(cell, candidate, other, verdict, reasons[verdict]))
        lines.append(entry_row(cell, "kit", {}, "reference", ""))
    return "\n".join(lines) + "\n"


CASES = {
    "small.lib": liberty_text,
    "sizing.toml": lambda: SIZING,
    "sizing.tsv": figures_text,
    "sizing_candidates.tsv": entries_text,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args()
    for name, text in CASES.items():
        (arguments.out / name).write_text(text(), encoding="utf-8")


if __name__ == "__main__":
    main()
