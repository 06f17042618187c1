"""Odd finger counts through the generator and signoff's drc and lvs (design review R16)."""

import re

import generated_cases

ROOT = generated_cases.ROOT
CASES = ROOT / "tests" / "cases" / "odd_fingers"


def devices(cdl, kind):
    return [line for line in cdl.splitlines() if line.startswith(f"X{kind}")]


# clkinv_16 with 15 fingers and buf_8 with 9 output and 3 first-stage fingers: the CDL
# lists every finger, and Magic and netgen find the same devices in the layout.
def test_odd_counts_pass_drc_and_lvs(tmp_path):
    generated_cases.build(tmp_path, CASES / "sizing.toml")

    inverter = (tmp_path / "views" / "cdl" / "widedrive__clkinv_16.cdl").read_text()
    assert len(devices(inverter, "N")) == 15 and len(devices(inverter, "P")) == 15
    buffer = (tmp_path / "views" / "cdl" / "widedrive__buf_8.cdl").read_text()
    assert len(devices(buffer, "NA")) == 3 and len(devices(buffer, "N")) == 12

    out = generated_cases.sign(tmp_path, CASES / "odd.toml", "drc,lvs")
    assert re.search(r"^PASS\s+lvs\s+4 of 4 items passed", out, re.M), out
    assert re.search(r"^PASS\s+drc\s+2 of 2 items passed", out, re.M), out
    assert out.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL odd")
