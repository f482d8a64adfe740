import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
if str(SPICE) not in sys.path:
    sys.path.insert(0, str(SPICE))

import dac_units  # noqa: E402


def netlist_units():
    lines = (SPICE / "jaslna_dac.spice").read_text().splitlines()
    return [line for line in lines if line.startswith(("xmu", "xmdum"))]


def test_typed_lines_match_the_generator():
    assert netlist_units() == dac_units.lines()


def test_every_group_centred():
    rows, columns = len(dac_units.ARRAY), len(dac_units.ARRAY[0])
    for letter in dac_units.GROUPS:
        places = [(row, column) for row in range(rows) for column in range(columns)
                  if dac_units.ARRAY[row][column] == letter]
        centre_row = sum(row for row, _ in places) / len(places)
        centre_column = sum(column for _, column in places) / len(places)
        assert (centre_row, centre_column) == ((rows - 1) / 2, (columns - 1) / 2), letter


def test_law_steps():
    units = {letter: count for letter, (_, count, _) in dac_units.GROUPS.items()}
    fixed, step = units["f"], units["a"]
    assert (units["b"], units["c"], units["d"]) == (2 * step, 4 * step, 8 * step)
    assert fixed == 3 * step
    assert units["r"] == 2 * step
