import argparse
import collections
import glob
import os
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db


def build_reference(commit, folder):
    """That commit's GDS, drawn by its own Makefile in a temporary worktree."""
    tree = os.path.join(folder, "tree")
    subprocess.run(["git", "worktree", "add", "--quiet", "--detach", tree, commit], check=True)
    try:
        subprocess.run(["make", "--no-print-directory", "-C", tree, "layout"], check=True,
                       stdout=subprocess.DEVNULL)
        gds = os.path.join(folder, "gds")
        shutil.copytree(os.path.join(tree, "build", "gds"), gds)
        return gds
    finally:
        subprocess.run(["git", "worktree", "remove", "--force", tree], check=True)


def read(path):
    layout = db.Layout()
    layout.read(path)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise SystemExit(f"layout_diff: {path} holds {len(tops)} top cells, not one")
    top = layout.cell(tops[0])
    name = os.path.splitext(os.path.basename(path))[0]
    if top.name != name:
        raise SystemExit(f"layout_diff: {path} holds {top.name}, not {name}")
    layers = {(info.layer, info.datatype): index
              for index, info in zip(layout.layer_indexes(), layout.layer_infos())}
    if not layers:
        raise SystemExit(f"layout_diff: {path} has no layers")
    return layout, top, layers


def texts(top, index):
    """Labels of one layer, flattened. A shape without area escapes the XOR, so it fails the comparison."""
    found = collections.Counter()
    for item in top.begin_shapes_rec(index).each():
        shape = item.shape()
        if shape.is_text():
            text = shape.text.transformed(item.trans())
            found[(text.string, text.x, text.y)] += 1
            continue
        area = shape.is_box() or shape.is_polygon() or (shape.is_path() and shape.path_width > 0)
        if not area:
            layer = top.layout().get_info(index)
            raise SystemExit(f"layout_diff: {top.name} holds a shape without area on {layer}, which is not read")
    return found


def differing(reference, current, layer):
    """Shapes of one layer, flattened, that the XOR leaves, and labels found on one side only."""
    regions, labels = [], []
    for layout, top, layers in (reference, current):
        index = layers.get(layer)
        regions.append(db.Region() if index is None else db.Region(top.begin_shapes_rec(index)))
        labels.append(collections.Counter() if index is None else texts(top, index))
    xor = (regions[0] ^ regions[1]).merged()
    one_side = (labels[0] - labels[1]) + (labels[1] - labels[0])
    return xor.count(), sum(one_side.values())


def compare(reference_folder, current_folder, reference_name):
    """Prints the differing shapes and labels per cell and layer, and returns their total."""
    cells = {}
    for side, path in (("reference", reference_folder), ("current", current_folder)):
        for gds in glob.glob(os.path.join(path, "*.gds")):
            cells.setdefault(os.path.splitext(os.path.basename(gds))[0], {})[side] = gds
    if not cells:
        raise SystemExit("layout_diff: no GDS in either build")

    failures = 0
    print(f"layout_diff: {current_folder} against {reference_name}")
    for name in sorted(cells):
        if len(cells[name]) != 2:
            missing = "current build" if "current" not in cells[name] else reference_name
            print(f"{name}: missing from {missing}")
            failures += 1
            continue
        reference, current = read(cells[name]["reference"]), read(cells[name]["current"])
        for layer in sorted(set(reference[2]) | set(current[2])):
            shapes, labels = differing(reference, current, layer)
            print(f"{name} {layer[0]}/{layer[1]}: {shapes} shapes and {labels} labels differ")
            failures += shapes + labels
    print(f"layout_diff: {failures} differences")
    return failures


def main():
    parser = argparse.ArgumentParser(description="XOR every layer of every cell against a commit's drawing")
    parser.add_argument("--ref", required=True, help="commit whose GDS is the reference")
    parser.add_argument("current", help="folder of the current build's GDS")
    arguments = parser.parse_args()

    folder = tempfile.mkdtemp(prefix="layout_diff_")
    try:
        reference_folder = build_reference(arguments.ref, folder)
        return 1 if compare(reference_folder, arguments.current, arguments.ref) else 0
    finally:
        shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    sys.exit(main())
