# LU.b and the wide-metal spacing rules, measured on a GDS apart from the kit's deck
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
TIE_REACH = 20.0

# layer, wider than, parallel run above, minimum space (um)
WIDE_SPACING = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for _metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_SPACING += [(_metal, 0.39, 1.0, 0.24), (_metal, 10.0, 10.0, 0.6)]
WIDE_SPACING.append(("TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load(path, cell=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    tops = [layout.cell(cell)] if cell else list(layout.top_cells())
    if len(tops) != 1 or tops[0] is None:
        raise LayoutError(f"{path}: expected one top cell{' named ' + cell if cell else ''}")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def latchup(layout, top):
    """Parts of N+ areas outside a well that lie farther than TIE_REACH from every substrate tie."""
    outside = region(layout, top, "Activ") - region(layout, top, "NWell")
    psd = region(layout, top, "pSD")
    nplus = outside - psd
    ties = (outside & psd).interacting(region(layout, top, "Cont"))

    # The disc has 256 vertices on its circle, so between them the reach falls short by at most 1.5 nm.
    radius = TIE_REACH / layout.dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 256)),
                                round(radius * math.sin(2 * math.pi * k / 256))) for k in range(256)])
    far = nplus - ties.minkowski_sum(disc)
    return [f"LU.b: N+ area at {box_text(p.bbox(), layout.dbu)} is more than {TIE_REACH:g} um from a substrate tie"
            for p in far.each()]


def wide_spacing(layout, top, name, wider, run, space):
    metal = region(layout, top, name)
    half = round(wider / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space / layout.dbu), False, db.Region.Projection)
    found = []
    for pair in pairs.each():
        length = min(pair.first.length(), pair.second.length()) * layout.dbu
        if length <= run + 1e-9:
            continue
        if not any(on_region(edge, wide) for edge in (pair.first, pair.second)):
            continue
        found.append(f"{name} wide spacing: {pair.distance() * layout.dbu:.3f} um beside a line wider than "
                     f"{wider:g} um over {length:.3f} um at {box_text(pair.bbox(), layout.dbu)}, needs {space:g} um")
    return found


def on_region(edge, area):
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    return not area.interacting(db.Region(db.Box(middle, middle).enlarged(1))).is_empty()


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check(path, cell=None):
    layout, top = load(path, cell)
    found = latchup(layout, top)
    for rule in WIDE_SPACING:
        found += wide_spacing(layout, top, *rule)
    return found


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: rules.py LAYOUT.gds [CELL]")
        return 2
    try:
        found = check(*argv)
    except LayoutError as error:
        print(f"rules: cannot check {error}")
        return 2
    for line in found:
        print(line)
    print(f"rules: {len(found)} violations in {argv[0]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
