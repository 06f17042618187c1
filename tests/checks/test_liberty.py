"""Tests of the Liberty reader, tools/liberty.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import liberty  # noqa: E402

TABLE = """library (small) {
    cell (one) {
        area : %s;
        pin (X) {
            timing () {
                rise_transition (del_1_2_2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.05", \\
                            "0.03, %s");
                }
            }
        }
    }
}
"""


def table(tmp_path, area="3.75", value="0.06"):
    path = tmp_path / "small.lib"
    path.write_text(TABLE % (area, value))
    library = liberty.read(path)
    cell = library.child("cell", "one")
    return cell, liberty.Table(cell.child("pin", "X").child("timing").child("rise_transition"))


def test_table_is_read(tmp_path):
    cell, rise = table(tmp_path)
    assert cell.number("area") == 3.75
    assert rise.index_1 == [0.01, 0.1] and rise.index_2 == [0.001, 0.01]
    assert rise.at(1, 1) == 0.06


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN", "1e999", "1_0"])
def test_non_finite_table_value_is_refused(tmp_path, value):
    with pytest.raises(liberty.LibertyError, match="is not a number"):
        table(tmp_path, value=value)


def test_non_finite_attribute_is_refused(tmp_path):
    cell, _ = table(tmp_path, area="nan")
    with pytest.raises(liberty.LibertyError, match="area of cell"):
        cell.number("area")


def test_repeated_attribute_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="line 4: area is set twice in cell"):
        table(tmp_path, area="3.75;\n        area : 4")


def test_attribute_without_value_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="line 3: area has no value"):
        table(tmp_path, area="")


def test_file_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"\xff\xfe\x00library")
    with pytest.raises(liberty.LibertyError, match="binary.lib"):
        liberty.read(path)
