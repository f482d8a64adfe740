import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "route_loads"
spec = importlib.util.spec_from_file_location("route_loads", ROOT / "layout" / "route_loads.py")
route_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(route_loads)


def run(folder, nets=("gin", "col", "rfout")):
    out = folder / "route_loads.spice"
    route_loads.main(["--schematic", str(folder / "jaslna_core_schematic.spice"),
                      "--extracted", str(folder), "--run", "a test run", "--out", str(out),
                      "--nets", *nets])
    values = {}
    for line in out.read_text().splitlines():
        if line.startswith("cw_"):
            name, _, _, value = line.split(";")[0].split()
            values[name] = float(value.rstrip("f"))
    return values


@pytest.fixture
def folder(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def test_route_is_the_core_less_its_leaves(folder):
    # col: 13 + 2 fF in the core against 3 + 2 fF of leaf_a's output and 2 fF of leaf_b's input
    assert run(folder) == {"cw_gin": 0.0, "cw_col": 8.0, "cw_rfout": 0.0}


def test_file_names_its_run(folder):
    run(folder)
    assert "a test run" in (folder / "route_loads.spice").read_text()


def test_missing_leaf_fails(folder):
    (folder / "leaf_b.spice").unlink()
    with pytest.raises(SystemExit):
        run(folder)


def test_garbled_capacitance_fails(folder):
    path = folder / "leaf_a.spice"
    path.write_text(path.read_text().replace("C1 out vss 3f", "C1 out vss 3ff"))
    with pytest.raises(SystemExit):
        run(folder)


def test_net_missing_from_the_core_fails(folder):
    with pytest.raises(SystemExit):
        run(folder, nets=("gin", "tap"))


def test_core_below_its_leaves_fails(folder):
    path = folder / "jaslna_core.spice"
    path.write_text(path.read_text().replace("C1 col vss 13f", "C1 col vss 1f"))
    with pytest.raises(SystemExit):
        run(folder)
