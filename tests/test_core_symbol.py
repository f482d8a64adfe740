import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "xschem" / "jaslna_core.sym"
SCHEMATIC = ROOT / "tests" / "cases" / "core_symbol.sch"
SUBCIRCUIT = ROOT / "spice" / "jaslna_core.spice"


def subcircuit_ports():
    for line in SUBCIRCUIT.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "jaslna_core"]:
            return words[2:]
    raise AssertionError(f"{SUBCIRCUIT} defines no jaslna_core")


def instance_pins(symbol_text, folder):
    """Netlist the case schematic with the given symbol in batch and return x1's nets."""
    (folder / "jaslna_core.sym").write_text(symbol_text)
    shutil.copy(SCHEMATIC, folder / "core_symbol.sch")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    netlists = folder / "netlist"
    environment = dict(os.environ, HOME=str(home))
    # xschem's exit status is not a verdict in batch mode, so the netlist itself is read.
    subprocess.run(["xschem", "-n", "-q", "-x", "--tcl",
                    f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{folder}",
                    "--netlist_path", str(netlists), "-s", str(folder / "core_symbol.sch")],
                   cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                   capture_output=True, timeout=60)
    netlist = netlists / "core_symbol.spice"
    assert netlist.exists(), "xschem wrote no netlist"
    lines = [line.split() for line in netlist.read_text().splitlines()]
    found = [words for words in lines if words and words[0] == "x1"]
    assert len(found) == 1, f"no single x1 line in {netlist}"
    words = found[0]
    assert words[-1] == "jaslna_core", f"x1 is not a jaslna_core: {' '.join(words)}"
    return words[1:-1]


def test_symbol_pins_follow_subcircuit_ports(tmp_path):
    assert instance_pins(SYMBOL.read_text(), tmp_path) == subcircuit_ports()


def test_swapped_pin_boxes_are_caught(tmp_path):
    # A symbol with the tap and vcc_rf boxes drawn at each other's places: the schematic's
    # labels then reach the pins in the wrong order, and the comparison must see it.
    text = SYMBOL.read_text()
    boxes = {name: re.search(rf"^B 5 (\S+ \S+ \S+ \S+) {{name={name} ", text, re.M)
             for name in ("tap", "vcc_rf")}
    assert all(boxes.values()), "the symbol has no tap or vcc_rf pin box"
    tap, rail = (boxes[name].group(1) for name in ("tap", "vcc_rf"))
    swapped = text.replace(f"B 5 {tap} {{name=tap ", "B 5 SWAP_TAP {name=tap ")
    swapped = swapped.replace(f"B 5 {rail} {{name=vcc_rf ", f"B 5 {tap} {{name=vcc_rf ")
    swapped = swapped.replace("B 5 SWAP_TAP {name=tap ", f"B 5 {rail} {{name=tap ")
    assert instance_pins(swapped, tmp_path) != subcircuit_ports()


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(AssertionError):
        instance_pins("", tmp_path)
