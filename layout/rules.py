#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS, GDS layer and datatype as in the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.B
TIE_REACH = 20.0  # um
CIRCLE_POINTS = 128

# WIDE-LINE SPACING, (line wider than, parallel run above, space) in um
METAL1_WIDE = ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6))
METALN_WIDE = ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
WIDE_METAL = (
    (METAL1, METAL1_WIDE),
    (METAL2, METALN_WIDE),
    (METAL3, METALN_WIDE),
    (METAL4, METALN_WIDE),
    (METAL5, METALN_WIDE),
    (TOPMETAL2, ((5.0, 50.0, 5.0),)),
)

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleInputError(Exception):
    pass


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RuleInputError(f"{path}: cannot read ({error.strerror})")
    if header != GDS_HEADER:
        raise RuleInputError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"{path}: {error}")

    tops = list(layout.top_cells())
    if len(tops) == 1:
        return layout, tops[0]
    named = [cell for cell in tops if cell.name == path.stem]
    if not named:
        raise RuleInputError(f"{path}: {len(tops)} top cells and none named {path.stem}")
    return layout, named[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def count_lu_b(layout, cell):
    """Connected N+ regions that have any part farther than 20 um from a substrate tie."""
    activ = shapes(layout, cell, ACTIV)
    outside_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    psd = shapes(layout, cell, PSD)

    # N+ and ties as the kit derives nact_fet and ptap
    # N+ is every Activ outside pSD and nSD:block that lies outside NWell and
    # PWell:block. That takes in MOS source and drain and the npn13G2 collector
    # contact, but not its emitter, which the PCell draws under nSD:block. A
    # tie is pSD Activ outside NWell and PWell:block (ptap1 or the npn13G2 ring).
    n_active = (activ - psd - shapes(layout, cell, NSD_BLOCK) - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged()
    if n_active.is_empty():
        return 0

    # Tie reach
    # The circle's vertices lie on the 20 um radius, so a diagonal reach can
    # fall short by up to 6 nm and errs toward a violation.
    radius = to_dbu(layout, TIE_REACH)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    reach = ties.minkowski_sum(circle).merged()

    far = n_active - reach
    return n_active.overlapping(far).count()


def beside_wide(pair, wide, min_run):
    for edge in (pair.first, pair.second):
        on_wide = (db.Edges([edge]) & wide).merged()
        if any(piece.length() >= min_run for piece in on_wide.each()):
            return True
    return False


def count_wide_metal(layout, cell):
    """Gaps closer than the wide-line space, each pair of facing edges once."""
    total = 0
    for layer, rules in WIDE_METAL:
        metal = shapes(layout, cell, layer).merged()
        if metal.is_empty():
            continue

        # The kit leaves TopMetal2 inside IND out of TM2.bR
        lines = metal
        if layer == TOPMETAL2:
            lines = metal - shapes(layout, cell, IND)

        # Gaps of every rule on this layer
        gaps = db.Region()
        for width, run, space in rules:
            half_width = to_dbu(layout, width / 2)
            wide = lines.sized(-half_width).sized(half_width)
            min_run = to_dbu(layout, run) + 1
            pairs = metal.space_check(to_dbu(layout, space), False, db.Metrics.Projection,
                                      None, min_run, None)
            for pair in pairs.each():
                if beside_wide(pair, wide, min_run):
                    gaps.insert(pair.polygon(0))

        # A gap that breaks both the 0.22/0.24 um and the 0.6 um space is
        # found by both rules, so overlapping gaps are merged and counted once.
        total += gaps.merged(True, 0).count()
    return total


def main(argv):
    paths = argv[1:]
    if not paths:
        print("usage: rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2

    results = []
    try:
        for path in paths:
            layout, cell = load(path)
            results.append((Path(path).stem, count_lu_b(layout, cell),
                            count_wide_metal(layout, cell)))
    except RuleInputError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for name, lu_b, wide_metal in results:
        print(f"{name}.lu_b_violations = {lu_b}")
        print(f"{name}.wide_metal_violations = {wide_metal}")
    print(f"lu_b_violations = {sum(result[1] for result in results)}")
    print(f"wide_metal_violations = {sum(result[2] for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
