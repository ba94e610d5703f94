"""Static drop on the drawn vdd mesh of the array at full current, from the drawn widths."""

import sys

import klayout.db as db
import numpy as np

GDS = "build/layout/array.gds"
TOP_METAL1 = (126, 0)
METAL5 = (67, 0)
STRAP_WIDTH = 2.0  # um, both strap layers


def straps(path=GDS):
    """Count and length of the TopMetal1 straps over the rails and of the Metal5 straps over
    the tile columns, read from the top cell of the GDS."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for name, layer, along in (("rails", TOP_METAL1, "width"), ("columns", METAL5, "height")):
        index = layout.find_layer(*layer)
        if index is None:
            raise ValueError(f"{path}: no layer {layer[0]}/{layer[1]}")
        sizes = []
        for polygon in db.Region(top.shapes(index)).merged().each():
            box = polygon.bbox()
            across = (box.height() if along == "width" else box.width()) * layout.dbu
            if abs(across - STRAP_WIDTH) < 1e-3:
                sizes.append(round(getattr(box, along)() * layout.dbu, 3))
        if len(set(sizes)) != 1:
            raise ValueError(f"{path}: {name} straps of lengths {sorted(set(sizes))}, expected one")
        found[name] = (len(sizes), sizes[0])
    return found["rails"], found["columns"]


# DRAWN MESH
# TopMetal1 straps over the Metal1 rails, crossed by Metal5 straps over every tile column, with a
# via1 to via4 stack and a TopVia1 at every crossing. Sheet and via resistances are those of
# Magic's extraction rules for the kit.
(STRAPS, LENGTH), (COLUMNS, HEIGHT) = straps(sys.argv[1] if len(sys.argv) > 1 else GDS)
TOP_SEGMENT = 0.018 * (LENGTH / (COLUMNS - 1)) / 2.0
METAL5_SEGMENT = 0.088 * (HEIGHT / (STRAPS - 1)) / 2.0
RAIL_SEGMENT = 0.110 * (LENGTH / (COLUMNS - 1)) / 0.8
TOP_VIA = 2.2
STACK = 4 * 9.0
CURRENT = 1.020e-3  # every unit conducts at every code


def rail_voltages(feeds):
    """Drop below vdd at each Metal1 crossing, with the feed nodes held at vdd."""
    nodes = STRAPS * COLUMNS
    conductance = np.zeros((3 * nodes, 3 * nodes))
    current = np.zeros(3 * nodes)

    def index(layer, strap, column):
        return layer * nodes + strap * COLUMNS + column

    def resistor(a, b, ohms):
        conductance[[a, b], [a, b]] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    for strap in range(STRAPS):
        for column in range(COLUMNS):
            if column + 1 < COLUMNS:
                resistor(index(0, strap, column), index(0, strap, column + 1), TOP_SEGMENT)
                resistor(index(2, strap, column), index(2, strap, column + 1), RAIL_SEGMENT)
            if strap + 1 < STRAPS:
                resistor(index(1, strap, column), index(1, strap + 1, column), METAL5_SEGMENT)
            resistor(index(0, strap, column), index(1, strap, column), TOP_VIA)
            resistor(index(1, strap, column), index(2, strap, column), STACK)
            current[index(2, strap, column)] = CURRENT / nodes

    # A feed is a 1 mOhm tie to vdd
    for strap, column in feeds:
        conductance[index(0, strap, column), index(0, strap, column)] += 1e3
    return np.linalg.solve(conductance, current)[2 * nodes:]


def main():
    cases = {
        "every strap fed at the left edge": [(strap, 0) for strap in range(STRAPS)],
        "every strap fed at both edges": [(strap, column) for strap in range(STRAPS)
                                          for column in (0, COLUMNS - 1)],
        "one feed at the vdd label": [(STRAPS - 1, 0)],
    }
    print("feed                               largest drop (mV)   spread (mV)")
    for name, feeds in cases.items():
        drop = rail_voltages(feeds) * 1e3
        print(f"{name:34s} {drop.max():12.3f} {np.ptp(drop):16.3f}")


if __name__ == "__main__":
    main()
