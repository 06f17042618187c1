import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "block" / "widen_lef.py"
sys.path.insert(0, str(ROOT / "block"))
import widen_lef  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *arguments], capture_output=True, text=True, cwd=ROOT)


def test_cell_grows_by_whole_sites_and_the_others_are_copied(tmp_path):
    completed = run("--cell", "widedrive__clkinv_16", "--sites", "2", "--out", str(tmp_path))
    assert completed.returncode == 0, completed.stderr
    lef = ROOT / "views" / "lef"
    site = widen_lef.size((lef / "widedrive_site.lef").read_text())
    before = widen_lef.size((lef / "widedrive__clkinv_16.lef").read_text())
    after = widen_lef.size((tmp_path / "widedrive__clkinv_16.lef").read_text())
    assert abs(after - before - 2 * site) < 1e-9
    assert (tmp_path / "widedrive__inv_8.lef").read_text() == (lef / "widedrive__inv_8.lef").read_text()


def test_missing_cell_fails_and_writes_nothing(tmp_path):
    completed = run("--cell", "widedrive__inv_3", "--out", str(tmp_path / "out"))
    assert completed.returncode == 1
    assert "widedrive__inv_3.lef" in completed.stderr
    assert not (tmp_path / "out").exists()


def test_two_size_statements_are_refused():
    text = "  SIZE 1.000 BY 5.440 ;\n  SIZE 2.000 BY 5.440 ;\n"
    try:
        widen_lef.size(text)
    except ValueError as error:
        assert "found 2" in str(error)
    else:
        raise AssertionError("two SIZE statements were read")
