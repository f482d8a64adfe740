import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_unknown_leaf_fails_the_layout_run():
    run = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "layout", "LEAF=nokit"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no draw function for nokit" in run.stderr


def test_layout_run_keeps_out_of_the_shared_temp_folder(tmp_path):
    # a folder where the kit writes bondpad_code_pre.py stands in for a run that holds the name
    (tmp_path / "bondpad_code_pre.py").mkdir()
    run = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "layout", "LEAF=jaslna_decap"],
                         capture_output=True, text=True, env={**os.environ, "TMPDIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert "wrote build/gds/jaslna_decap.gds" in run.stdout
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bondpad_code_pre.py"]
