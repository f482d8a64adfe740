import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


# LAYOUT HELPERS
class Sketch:
    def __init__(self, name="leaf", dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def n_active(self, x1, y1, x2, y2):
        self.box(rules.ACTIV, x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.box(rules.ACTIV, x1, y1, x2, y2)
        self.box(rules.PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)

    def lu_b(self):
        return rules.count_lu_b(self.layout, self.cell)

    def wide_metal(self):
        return rules.count_wide_metal(self.layout, self.cell)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def lines(sketch, layer, first_width, second_width, space, run):
    """Two vertical lines side by side, the first at x = 0."""
    sketch.box(layer, 0, 0, first_width, run)
    sketch.box(layer, first_width + space, 0, first_width + space + second_width, run)


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = int(value)
    return values


# LU.B COUNT
def test_three_far_areas():
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.n_active(2, 0, 4, 1)
    for x in (50, 80, 110):
        sketch.n_active(x, 0, x + 2, 1)
    assert sketch.lu_b() == 3


def test_no_tie_counts_every_area():
    sketch = Sketch()
    sketch.n_active(0, 0, 2, 1)
    sketch.n_active(10, 0, 12, 1)
    assert sketch.lu_b() == 2


def test_no_n_active():
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.box(rules.METAL1, 0, 0, 5, 5)
    assert sketch.lu_b() == 0


@pytest.mark.parametrize("far_edge, expected", [(19.9, 0), (20.0, 0), (20.1, 1)])
def test_tie_distance(far_edge, expected):
    sketch = Sketch()
    sketch.tie(-1, 0, 0, 1)
    sketch.n_active(5, 0, far_edge, 1)
    assert sketch.lu_b() == expected


@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_tie_distance_diagonal(distance, expected):
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 0)
    corner = round(distance / math.sqrt(2), 3)
    sketch.n_active(corner - 1, corner - 1, corner, corner)
    assert sketch.lu_b() == expected


def test_long_area_partly_in_reach():
    sketch = Sketch()
    sketch.tie(-1, 0, 0, 1)
    sketch.n_active(2, 0, 40, 1)
    assert sketch.lu_b() == 1


def test_tie_ring():
    sketch = Sketch()
    sketch.tie(0, 0, 100, 2)
    sketch.tie(0, 98, 100, 100)
    sketch.tie(0, 2, 2, 98)
    sketch.tie(98, 2, 100, 98)
    sketch.n_active(5, 5, 10, 10)
    sketch.n_active(48, 48, 52, 52)
    assert sketch.lu_b() == 1


def test_n_active_in_nwell_is_not_counted():
    sketch = Sketch()
    sketch.n_active(0, 0, 2, 1)
    sketch.box(rules.NWELL, -1, -1, 3, 2)
    assert sketch.lu_b() == 0


def test_tie_in_nwell_is_no_tie():
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.box(rules.NWELL, -1, -1, 2, 2)
    sketch.n_active(5, 0, 7, 1)
    assert sketch.lu_b() == 1


def test_nsd_block_is_not_n_active():
    sketch = Sketch()
    sketch.n_active(0, 0, 2, 1)
    sketch.box(rules.NSD_BLOCK, -0.1, -0.1, 2.1, 1.1)
    assert sketch.lu_b() == 0


def test_lu_b_drawing_order():
    shapes = [("tie", (0, 0, 1, 1)), ("n", (2, 0, 4, 1)), ("n", (30, 0, 32, 1)),
              ("n", (60, 0, 62, 1)), ("n", (3, 10, 50, 11))]
    counts = []
    for order in (shapes, shapes[::-1]):
        sketch = Sketch()
        for kind, box in order:
            (sketch.tie if kind == "tie" else sketch.n_active)(*box)
        counts.append(sketch.lu_b())
    assert counts == [3, 3]


def test_hierarchy_is_flattened():
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    device = sketch.layout.create_cell("device")
    device.shapes(sketch.layout.layer(*rules.ACTIV)).insert(db.DBox(0, 0, 2, 1))
    for x in (5, 30, 60):
        sketch.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, 0))))
    assert sketch.lu_b() == 2


# WIDE-LINE SPACING
@pytest.mark.parametrize("space, expected", [(0.215, 1), (0.22, 0), (0.225, 0)])
def test_metal1_space(space, expected):
    sketch = Sketch()
    lines(sketch, rules.METAL1, 0.4, 0.16, space, 5)
    assert sketch.wide_metal() == expected


@pytest.mark.parametrize("layer", [rules.METAL2, rules.METAL3, rules.METAL4, rules.METAL5])
@pytest.mark.parametrize("space, expected", [(0.235, 1), (0.245, 0)])
def test_metaln_space(layer, space, expected):
    sketch = Sketch()
    lines(sketch, layer, 0.4, 0.2, space, 5)
    assert sketch.wide_metal() == expected


@pytest.mark.parametrize("layer, width", [(rules.METAL1, 0.3), (rules.METAL2, 0.39)])
def test_narrow_lines_not_flagged(layer, width):
    sketch = Sketch()
    lines(sketch, layer, width, width, 0.2, 5)
    assert sketch.wide_metal() == 0


@pytest.mark.parametrize("layer", [rules.METAL1, rules.METAL2])
@pytest.mark.parametrize("run, expected", [(1.0, 0), (1.1, 1)])
def test_run_threshold(layer, run, expected):
    sketch = Sketch()
    lines(sketch, layer, 0.5, 0.5, 0.2, run)
    assert sketch.wide_metal() == expected


@pytest.mark.parametrize("layer", [rules.METAL1, rules.METAL2, rules.METAL5])
@pytest.mark.parametrize("space, expected", [(0.595, 1), (0.605, 0)])
def test_very_wide_space(layer, space, expected):
    sketch = Sketch()
    lines(sketch, layer, 12, 1, space, 20)
    assert sketch.wide_metal() == expected


@pytest.mark.parametrize("width, run", [(10.0, 20), (12, 10.0)])
def test_very_wide_thresholds(width, run):
    sketch = Sketch()
    lines(sketch, rules.METAL1, width, 1, 0.5, run)
    assert sketch.wide_metal() == 0


def test_gap_under_both_limits_counts_once():
    sketch = Sketch()
    lines(sketch, rules.METAL2, 12, 12, 0.2, 20)
    assert sketch.wide_metal() == 1


@pytest.mark.parametrize("space, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_space(space, expected):
    sketch = Sketch()
    lines(sketch, rules.TOPMETAL2, 6, 2, space, 60)
    assert sketch.wide_metal() == expected


@pytest.mark.parametrize("width, run", [(5.0, 60), (6, 50)])
def test_topmetal2_thresholds(width, run):
    sketch = Sketch()
    lines(sketch, rules.TOPMETAL2, width, width, 4, run)
    assert sketch.wide_metal() == 0


def test_topmetal2_inside_ind_not_flagged():
    sketch = Sketch()
    lines(sketch, rules.TOPMETAL2, 6, 2, 4, 60)
    sketch.box(rules.IND, -10, -10, 30, 70)
    assert sketch.wide_metal() == 0


def test_two_violations():
    sketch = Sketch()
    lines(sketch, rules.METAL1, 0.4, 0.16, 0.2, 5)
    lines(sketch, rules.METAL3, 0.2, 0.5, 0.22, 3)
    sketch.box(rules.METAL2, 0, 0, 0.3, 5)
    sketch.box(rules.METAL2, 0.5, 0, 0.8, 5)
    assert sketch.wide_metal() == 2


def test_narrow_line_between_wide_lines():
    sketch = Sketch()
    sketch.box(rules.METAL1, 0, 0, 1, 5)
    sketch.box(rules.METAL1, 1.2, 0, 1.36, 5)
    sketch.box(rules.METAL1, 1.56, 0, 2.56, 5)
    assert sketch.wide_metal() == 2


def test_wide_metal_order_and_side():
    boxes = [(rules.METAL1, 0, 0, 0.4, 5), (rules.METAL1, 0.6, 0, 0.76, 5),
             (rules.METAL2, 0, 0, 12, 20), (rules.METAL2, 12.5, 0, 13.5, 20),
             (rules.TOPMETAL2, 0, 0, 6, 60), (rules.TOPMETAL2, 10, 0, 12, 60)]
    swapped = [(layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in boxes]
    counts = []
    for order in (boxes, boxes[::-1], swapped, swapped[::-1]):
        sketch = Sketch()
        for box in order:
            sketch.box(*box)
        counts.append(sketch.wide_metal())
    assert counts == [3, 3, 3, 3]


def test_wide_metal_database_unit():
    counts = []
    for dbu in (0.001, 0.0005):
        sketch = Sketch(dbu=dbu)
        lines(sketch, rules.METAL1, 0.4, 0.16, 0.215, 5)
        sketch.n_active(0, 0, 1, 1)
        sketch.tie(-21, 0, -20.5, 1)
        counts.append((sketch.wide_metal(), sketch.lu_b()))
    assert counts == [(1, 1), (1, 1)]


# COMMAND LINE
def test_totals_add_up(tmp_path):
    first = Sketch("jaslna_gain")
    first.n_active(0, 0, 2, 1)
    lines(first, rules.METAL1, 0.4, 0.16, 0.2, 5)
    lines(first, rules.METAL4, 0.4, 0.2, 0.2, 5)

    second = Sketch("jaslna_bias")
    second.n_active(0, 0, 2, 1)
    second.n_active(40, 0, 42, 1)
    lines(second, rules.METAL2, 0.4, 0.2, 0.2, 5)

    result = run_script(first.write(tmp_path), second.write(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "jaslna_gain.lu_b_violations": 1,
        "jaslna_gain.wide_metal_violations": 2,
        "jaslna_bias.lu_b_violations": 2,
        "jaslna_bias.wide_metal_violations": 1,
        "lu_b_violations": 3,
        "wide_metal_violations": 3,
    }


def test_clean_file(tmp_path):
    sketch = Sketch("jaslna_decap")
    sketch.tie(0, 0, 1, 1)
    sketch.n_active(2, 0, 4, 1)
    result = run_script(sketch.write(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lu_b_violations"] == 0
    assert figures(result.stdout)["wide_metal_violations"] == 0


def assert_fails(result):
    assert result.returncode != 0
    assert "lu_b_violations =" not in result.stdout
    assert "wide_metal_violations =" not in result.stdout


def test_no_file_given():
    assert_fails(run_script())


def test_missing_file(tmp_path):
    good = Sketch("jaslna_gain").write(tmp_path)
    assert_fails(run_script(good, tmp_path / "jaslna_dac.gds"))


def test_garbled_file(tmp_path):
    good = Sketch("jaslna_gain").write(tmp_path)
    garbled = tmp_path / "jaslna_dac.gds"
    garbled.write_text("jaslna_dac drawn leaf\n")
    assert_fails(run_script(good, garbled))


def test_truncated_file(tmp_path):
    sketch = Sketch("jaslna_gain")
    lines(sketch, rules.METAL1, 0.4, 0.16, 0.2, 5)
    path = sketch.write(tmp_path)
    path.write_bytes(path.read_bytes()[:60])
    assert_fails(run_script(path))


def test_no_top_cell(tmp_path):
    path = tmp_path / "jaslna_dac.gds"
    db.Layout().write(str(path))
    assert_fails(run_script(path))


def test_oasis_named_gds(tmp_path):
    sketch = Sketch("jaslna_gain")
    sketch.n_active(0, 0, 2, 1)
    path = tmp_path / "jaslna_gain.gds"
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    sketch.layout.write(str(path), options)
    assert_fails(run_script(path))


def test_top_cell_choice(tmp_path):
    # The spare top cell comes first when the file is read back, so taking the first top cell would count 2
    layout = db.Layout()
    active = layout.layer(*rules.ACTIV)
    leaf = layout.create_cell("jaslna_dac")
    leaf.shapes(active).insert(db.DBox(0, 0, 2, 1))
    spare = layout.create_cell("spare")
    spare.shapes(active).insert(db.DBox(0, 0, 1, 1))
    spare.shapes(active).insert(db.DBox(10, 0, 11, 1))
    path = tmp_path / "jaslna_dac.gds"
    layout.write(str(path))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lu_b_violations"] == 1

    unnamed = tmp_path / "jaslna_bias.gds"
    path.rename(unnamed)
    assert_fails(run_script(unnamed))


# THE RULES BENCH
def test_rules_bench_reads_the_core_and_every_drawn_cell():
    import shlex
    import tomllib

    root = Path(__file__).resolve().parents[1]
    config = tomllib.loads((root / "signoff" / "jaslna.toml").read_text())
    drawn = {cell["layout"] for cell in config["cell"] if cell.get("layout")}
    bench = next(bench for bench in config["bench"] if bench["name"] == "rules")
    read = set(shlex.split(bench["command"])[2:])
    assert "build/gds/jaslna_core.gds" in drawn
    assert drawn <= read, f"the rules bench skips {sorted(drawn - read)}"
