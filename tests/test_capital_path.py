import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "touchstone_absolute_path.patch"


def checkout_under_capitals(tmp_path):
    copy = tmp_path / "Home" / "User" / "Jaslna"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    return copy


def run_rf_bench(copy):
    """The rf bench at typical on the schematic, both settings, run by signoff inside copy."""
    result = subprocess.run(["signoff", "sim", "signoff/jaslna.toml", "rf", "--corner", "typical",
                             "--schematic", "--out", "build/rf"],
                            cwd=copy, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    runs = sorted((copy / "build" / "rf" / "spec" / "rf").glob("typical*"))
    assert len(runs) == 2, result.stdout + result.stderr
    return result, runs


def test_rf_bench_runs_under_capitals(tmp_path):
    result, runs = run_rf_bench(checkout_under_capitals(tmp_path))

    assert result.returncode == 0, result.stdout + result.stderr
    assert "not measured" not in result.stdout
    for run in runs:
        assert (run / "jaslna.s2p").is_file()


def test_absolute_touchstone_path_fails_under_capitals(tmp_path):
    copy = checkout_under_capitals(tmp_path)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)],
                   cwd=copy, check=True, capture_output=True)
    result, runs = run_rf_bench(copy)

    assert result.returncode != 0
    for run in runs:
        assert "jaslna.s2p: no such file or directory" in (run / "command.log").read_text().lower()
        assert not (run / "jaslna.s2p").exists()
