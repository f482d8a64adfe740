import os
import sys

import klayout.db as db

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
LABEL_DATATYPE = 25

# PIN USE
DIRECTION = {"gin": "INOUT", "rfout": "OUTPUT", "iref": "INPUT", "pd": "INPUT",
             "lowband": "INPUT", "trim3": "INPUT", "trim2": "INPUT", "trim1": "INPUT",
             "trim0": "INPUT", "tap": "INOUT", "vcc_rf": "INOUT", "vcc": "INOUT",
             "vss": "INOUT"}
USE = {"gin": "ANALOG", "rfout": "ANALOG", "iref": "ANALOG", "tap": "ANALOG",
       "vcc_rf": "POWER", "vcc": "POWER", "vss": "GROUND"}


def microns(value):
    return f"{value:.3f}"


def rect(box):
    return f"RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"


def pins_of(layout, top):
    """Each labelled port's shapes in the top cell: {name: [(metal, DBox), ...]}."""
    pins = {}
    for metal, number in METALS.items():
        labels = layout.find_layer(number, LABEL_DATATYPE)
        drawn = layout.find_layer(number, 0)
        if labels is None:
            continue
        for text in top.shapes(labels).each():
            if not text.is_text():
                continue
            point = text.text.trans.disp
            # The pin is the smallest drawn box under the label, not the whole wire it starts.
            shapes = top.shapes(drawn).each() if drawn is not None else []
            touched = [shape.bbox() for shape in shapes if shape.bbox().contains(point)]
            if not touched:
                raise SystemExit(f"write_lef: label {text.text.string} on {metal} "
                                 f"lies over no {metal} shape of the top cell")
            box = min(touched, key=lambda item: item.area()).to_dtype(layout.dbu)
            pins.setdefault(text.text.string, []).append((metal, box))
    return pins


def obstructions(layout, top, pins):
    """Every metal's extent less the pins on it, as rectangles."""
    blocked = {}
    for metal, number in METALS.items():
        index = layout.find_layer(number, 0)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            continue
        cover = db.Region(region.bbox())
        for shapes in pins.values():
            for pin_metal, box in shapes:
                if pin_metal == metal:
                    cover -= db.Region(box.to_itype(layout.dbu))
        blocked[metal] = [piece.bbox().to_dtype(layout.dbu)
                          for piece in cover.decompose_trapezoids_to_region(
                              db.Polygon.TD_htrapezoids).each()]
    return blocked


def write(gds, lef):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise SystemExit(f"write_lef: {top.name} must have its lower left corner at the origin, "
                         f"not at ({box.left}, {box.bottom})")
    pins = pins_of(layout, top)
    missing = sorted(set(DIRECTION) - set(pins))
    if missing:
        raise SystemExit(f"write_lef: no labelled pin for {' '.join(missing)}")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS BLOCK ;", f"  FOREIGN {top.name} 0 0 ;",
             "  ORIGIN 0 0 ;", f"  SIZE {microns(box.width())} BY {microns(box.height())} ;",
             "  SYMMETRY X Y ;"]
    for name in DIRECTION:
        lines += [f"  PIN {name}", f"    DIRECTION {DIRECTION[name]} ;",
                  f"    USE {USE.get(name, 'SIGNAL')} ;", "    PORT"]
        for metal, shape in pins[name]:
            lines += [f"      LAYER {metal} ;", f"        {rect(shape)}"]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal, pieces in obstructions(layout, top, pins).items():
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(piece)}" for piece in pieces]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]

    os.makedirs(os.path.dirname(lef) or ".", exist_ok=True)
    with open(lef, "w") as out:
        out.write("\n".join(lines))
    print(f"write_lef: wrote {lef}, {microns(box.width())} x {microns(box.height())} um, "
          f"{len(pins)} pins")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: write_lef.py CELL.gds CELL.lef")
    write(sys.argv[1], sys.argv[2])
