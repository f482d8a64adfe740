import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_unknown_leaf_fails_the_layout_run():
    run = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "layout", "LEAF=nokit"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no draw function for nokit" in run.stderr
