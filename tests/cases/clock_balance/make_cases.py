#!/usr/bin/env python3
"""Writes the made-up Liberty files that tests/checks/test_clock_balance.py reads."""

import argparse
from pathlib import Path

FIRST_LINE = ("/* Written by tests/cases/clock_balance/make_cases.py: made-up 7 by 7 tables for the tests "
              "of tools/clock_balance.py; do not edit. */")

TRANSITIONS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00190548, 0.00726167, 0.0276739, 0.105464, 0.401917, 1.53169]
MIDDLE = 3

# rise and fall at the middle input transition, one pair per load, in ns
EVEN = [(0.0250, 0.0245), (0.0265, 0.0260), (0.0320, 0.0312), (0.0510, 0.0500),
        (0.1230, 0.1210), (0.4080, 0.4000), (1.5000, 1.4700)]


def with_pair(point, rise, fall):
    pairs = list(EVEN)
    pairs[point] = (rise, fall)
    return pairs


BALANCE = {
    # 10.01% and 9.99% at the fifth load, each edge the slower in turn
    "rise_past": with_pair(4, 0.2000, 0.17998),
    "rise_inside": with_pair(4, 0.2000, 0.18002),
    "fall_past": with_pair(4, 0.17998, 0.2000),
    "fall_inside": with_pair(4, 0.18002, 0.2000),

    # 15.9% with the rise slower at the sixth load beats 12.0% with the fall slower at the third
    "worst_rise": [(0.0250, 0.0245), (0.0265, 0.0260), (0.0440, 0.0500), (0.0510, 0.0500),
                   (0.1230, 0.1210), (0.2226, 0.1873), (1.5000, 1.4700)],

    # 17.5% with the fall slower at the second load beats 14.1% with the rise slower at the last
    "worst_fall": [(0.0250, 0.0245), (0.0330, 0.0400), (0.0320, 0.0312), (0.0510, 0.0500),
                   (0.1230, 0.1210), (0.4080, 0.4000), (1.0000, 0.8590)],

    "even": EVEN,
}


def numbers(values):
    return ", ".join(f"{value:.7f}" for value in values)


def table(kind, middle, transitions=TRANSITIONS, loads=LOADS, middle_row=MIDDLE, text=None):
    # rows other than the middle one are half as fast on the falling edge, so a check that
    # reads the wrong row reports a 50% miss
    rows = []
    for point, transition in enumerate(transitions):
        scale = 1.0 + transition
        if point == middle_row:
            rows.append(numbers(middle))
        elif kind == "rise_transition":
            rows.append(numbers(value * scale for value in middle))
        else:
            rows.append(numbers(value * scale * 0.5 for value in middle))
    if text is not None:
        rows[middle_row] = text
    values = ", \\\n                        ".join(f'"{row}"' for row in rows)
    return (f'                {kind} ("del_1_7_7") {{\n'
            f'                    index_1("{numbers(transitions)}");\n'
            f'                    index_2("{numbers(loads)}");\n'
            f'                    values({values});\n'
            f'                }}\n')


def timing(rise, fall):
    return ('            timing () {\n'
            '                related_pin : "A";\n'
            f'{rise}{fall}'
            '                timing_type : "combinational";\n'
            '            }\n')


def cell(name, *timings, pin="X"):
    return (f'    cell ("{name}") {{\n'
            '        area : 30.03;\n'
            '        pin ("A") {\n'
            '            capacitance : 0.007;\n'
            '            direction : "input";\n'
            '        }\n'
            f'        pin ("{pin}") {{\n'
            '            direction : "output";\n'
            f'{"".join(timings)}'
            '        }\n'
            '    }\n')


def library(name, cells):
    return (f'{FIRST_LINE}\n'
            f'library ("{name}") {{\n'
            '    time_unit : "1ns";\n'
            '    capacitive_load_unit(1.0000000000, "pf");\n'
            f'{"".join(cells)}'
            '}\n')


def pair(pairs, **changes):
    rise = [r for r, _ in pairs]
    fall = [f for _, f in pairs]
    return table("rise_transition", rise, **changes.get("rise", {})), table("fall_transition", fall, **changes.get("fall", {}))


def balance_text():
    return library("balance_tt_025C_1v80", [cell(name, timing(*pair(pairs))) for name, pairs in BALANCE.items()])


def faults_text():
    rise, fall = pair(EVEN)
    moved_loads = LOADS[:6] + [1.6]
    cells = [
        cell("different_index", timing(rise, table("fall_transition", [f for _, f in EVEN], loads=moved_loads))),
        cell("no_fall", timing(rise, "")),
        cell("two_arcs", timing(rise, fall), timing(rise, fall)),
        cell("five_transitions", timing(*pair(EVEN, rise={"transitions": TRANSITIONS[1:6], "middle_row": 2},
                                              fall={"transitions": TRANSITIONS[1:6], "middle_row": 2}))),
        cell("not_a_number", timing(table("rise_transition", [r for r, _ in EVEN],
                                          text="0.0250000, 0.0265000, 0.0320000, 0.05l0000, 0.1230000, 0.4080000, 1.5000000"),
                                    fall)),
        cell("zero_fall", timing(*pair(with_pair(2, 0.0320, 0.0)))),
    ]
    return library("faults_tt_025C_1v80", cells)


def truncated_text():
    text = balance_text()
    return text[:len(text) // 2] + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args()
    for name, text in (("balance.lib", balance_text()), ("faults.lib", faults_text()),
                       ("truncated.lib", truncated_text())):
        (arguments.out / name).write_text(text, encoding="utf-8")


if __name__ == "__main__":
    main()
