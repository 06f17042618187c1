"""Case cells built by the generator into a test's folder, and signoff run on them."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WIDEDRIVE = ROOT / "build" / "cmake" / "widedrive"


def build(folder, sizing):
    """Views and GDS of every cell in the sizing file, written into folder."""
    assert WIDEDRIVE.exists(), f"{WIDEDRIVE} is not built; run make generator"
    built = subprocess.run(
        [str(WIDEDRIVE), "build", "--sizing", str(sizing), "--rules", str(ROOT / "tech" / "sky130.rules"),
         "--root", ".", "--views", "views"],
        cwd=folder, capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr


def sign(folder, config, checks):
    """signoff's printout of the given checks on the built cells, which must exit 0."""
    shutil.copy(config, folder / Path(config).name)
    signed = subprocess.run(["signoff", "run", Path(config).name, "--only", checks], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    assert signed.returncode == 0, signed.stdout + signed.stderr
    return signed.stdout
