"""Fewer nfets than fingers, and met1 source tabs, through the generator and signoff's drc and lvs."""

import re

import generated_cases

ROOT = generated_cases.ROOT
CASES = ROOT / "tests" / "cases" / "unequal_fingers"

# cell: output stage (fingers, nfets), first stage (fingers, nfets) or None
SIZED = {
    "widedrive__clkbuf_16": ((16, 14), (3, 2)),
    "widedrive__clkinv_16": ((20, 16), None),
    "widedrive__inv_16": ((16, 15), None),
    "widedrive__buf_16": ((13, 9), (6, 1)),
    "widedrive__clkbuf_8": ((8, 5), (5, 3)),
    "widedrive__buf_8": ((10, 10), (4, 4)),
    "widedrive__clkbuf_24": ((16, 14), (3, 2)),
    "widedrive__inv_4": ((15, 15), None),
}
TABBED = {"widedrive__buf_8", "widedrive__clkbuf_24", "widedrive__inv_4"}


def devices(cdl, kind, stage):
    pattern = re.compile(rf"^X{kind}{stage}\d+ ", re.M)
    return len(pattern.findall(cdl))


# met1 obstructions that reach the VPWR rail's centre line, which only a source tab does
def tabs_in_lef(lef):
    obstructions = lef[lef.index("  OBS\n"):]
    met1 = obstructions[obstructions.index("LAYER met1 ;"):]
    tabs = 0
    for line in met1.splitlines()[1:]:
        if "LAYER" in line or line.strip() == "END":
            break
        _, x0, y0, x1, y1, _ = line.split()
        tabs += "2.720" in (y0, y1)
    return tabs


def test_unequal_counts_pass_drc_and_lvs(tmp_path):
    generated_cases.build(tmp_path, CASES / "sizing.toml")

    for cell, (output, first) in SIZED.items():
        cdl = (tmp_path / "views" / "cdl" / f"{cell}.cdl").read_text()
        assert (devices(cdl, "P", ""), devices(cdl, "N", "")) == output, cell
        if first:
            assert (devices(cdl, "P", "A"), devices(cdl, "N", "A")) == first, cell
        lef = (tmp_path / "views" / "lef" / f"{cell}.lef").read_text()
        assert (tabs_in_lef(lef) > 0) == (cell in TABBED), cell

    out = generated_cases.sign(tmp_path, CASES / "unequal.toml", "drc,lvs")
    cells = len(SIZED)
    assert re.search(rf"^PASS\s+lvs\s+{2 * cells} of {2 * cells} items passed", out, re.M), out
    assert re.search(rf"^PASS\s+drc\s+{cells} of {cells} items passed", out, re.M), out
    assert out.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL unequal")
