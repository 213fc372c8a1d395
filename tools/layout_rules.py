"""Two of the kit's layout rules, each as its rule text reads, where the kit's KLayout deck
passes layouts that break them.

Mx.e  space beside a metal line wider than WIDE, over a parallel run of more than 1.0 um, is at
      least SPACE (metal1: 0.3 and 0.22 um; metal2 to metal5: 0.39 and 0.24 um)
LU.b  each part of n+ active outside an nwell lies within 20 um of a p+ substrate tie

usage: layout_rules.py GDS TOP; exits 1 on a violation and 2 on a layout it cannot read.
"""
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent / "layout"))
import kit  # noqa: E402

LAYERS = {name: kit.LAYER[name] for name in ("activ", "psd", "nwell", "m1", "m2", "m3", "m4", "m5")}
LAYERS.update({"nsd_block": (7, 21), "pwell_block": (46, 21)})
# metal: (wide line over, least space beside it)
WIDE = {"m1": (0.3, 0.22), "m2": (0.39, 0.24), "m3": (0.39, 0.24), "m4": (0.39, 0.24), "m5": (0.39, 0.24)}
RUN = 1.0
REACH = 20.0
# the tie's reach as a polygon inside the 20 um circle, so that no corner reaches farther
CORNERS = 64
SHOWN = 3


class LayoutError(Exception):
    pass


def read(path, top):
    if not Path(path).is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path}: no cell {top}")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def units(layout, value):
    return round(value / layout.dbu)


def wide_space(layout, metal, wide, space):
    """Pairs of edges closer than space over a run of more than RUN, one of them on a wide line."""
    half = units(layout, wide / 2)
    wide_parts = metal.sized(-half).sized(half) & metal
    pairs = metal.space_check(units(layout, space), False, db.Metrics.Euclidian, None, units(layout, RUN) + 1, None)
    found = []
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if not sides.interacting(wide_parts).is_empty():
            found.append(pair.bbox().center())
    return found


def far_from_ties(layout, cell, activ):
    """Parts of n+ active outside an nwell beyond REACH of every p+ tie."""
    psd = region(layout, cell, "psd")
    pwell = db.Region(cell.bbox()) - region(layout, cell, "nwell") - region(layout, cell, "pwell_block")
    n_active = (activ - psd - region(layout, cell, "nsd_block")) & pwell
    ties = activ & psd & pwell
    radius = units(layout, REACH)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CORNERS)),
                                  round(radius * math.sin(2 * math.pi * k / CORNERS))) for k in range(CORNERS)])
    reach = ties.minkowski_sum(circle)
    reach.merge()
    return [part.bbox().center() for part in (n_active - reach).each()]


def check(path, top):
    """{rule: [places in um]} for the cell top of the layout at path."""
    layout, cell = read(path, top)
    activ = region(layout, cell, "activ")
    metals = {name: region(layout, cell, name) for name in WIDE}
    if activ.is_empty() or all(shapes.is_empty() for shapes in metals.values()):
        raise LayoutError(f"{path}: {top} has no active area or no metal1 to metal5, so nothing to check")
    found = {}
    for name, (wide, space) in WIDE.items():
        rule = f"M{name[1]}.e"
        found[rule] = [(p.x * layout.dbu, p.y * layout.dbu) for p in wide_space(layout, metals[name], wide, space)]
    found["LU.b"] = [(p.x * layout.dbu, p.y * layout.dbu) for p in far_from_ties(layout, cell, activ)]
    return found


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        found = check(argv[1], argv[2])
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for rule, places in found.items():
        shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        print(f"{rule:6s} {len(places)} violation(s)" + (f" at {shown}{more}" if places else ""))
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
