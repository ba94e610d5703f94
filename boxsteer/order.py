import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, inl_dnl

QUADS = 8
CENTRE = (QUADS - 1) / 2
MSB_CELLS = 63
ENTRIES = MSB_CELLS + 1  # the last entry is the quad of the LSB cells and the dummy
TABLE = Path(__file__).resolve().parent.parent / "layout" / "switching_order.txt"
CORNER_SQUARED = 2 * CENTRE ** 2


# ORDER

def mirror(position):
    row, column = position
    return QUADS - 1 - row, QUADS - 1 - column


def radius_squared(position):
    row, column = position
    return (row - CENTRE) ** 2 + (column - CENTRE) ** 2


def switching_order():
    """Quad of each entry: point-symmetric pairs, alternating inner and outer radius."""
    everything = [(row, column) for row in range(QUADS) for column in range(QUADS)]
    first_halves = [p for p in everything if p < mirror(p)]
    by_radius = sorted(first_halves, key=lambda p: (radius_squared(p), p))

    pairs = []
    inner, outer = 0, len(by_radius) - 1
    while inner <= outer:
        pairs.append(by_radius[inner])
        if inner != outer:
            pairs.append(by_radius[outer])
        inner += 1
        outer -= 1

    order = []
    for position in pairs:
        order += [position, mirror(position)]
    return order


def row_order():
    return [divmod(entry, QUADS) for entry in range(ENTRIES)]


# TABLE FILE

def write_table(path=TABLE, order=None):
    order = switching_order() if order is None else order
    lines = ["# Written by python3 -m boxsteer.order; read by layout/array.tcl, layout/cell_row.tcl "
             "and boxsteer/order.py.",
             "# entry quad_row quad_column: entries 0 to 62 are the unary cells in the order they",
             "# turn on, entry 63 is the quad of the LSB cells and the dummy unit."]
    lines += [f"{entry} {row} {column}" for entry, (row, column) in enumerate(order)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no switching order table")
    order = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise MeasurementError(f"{path}:{number}: expected 'entry row column', got {line!r}")
        entry, row, column = map(int, fields)
        if entry in order or entry >= ENTRIES or row >= QUADS or column >= QUADS:
            raise MeasurementError(f"{path}:{number}: entry or quad out of range or repeated")
        order[entry] = (row, column)
    if sorted(order) != list(range(ENTRIES)) or len(set(order.values())) != ENTRIES:
        raise MeasurementError(f"{path}: needs entries 0 to {ENTRIES - 1}, each on its own quad")
    return [order[entry] for entry in range(ENTRIES)]


# GRADIENTS
# A gradient gives the relative current error of the units in a quad. Linear: the error at
# the outermost quad centre along (dx, dy). Quadratic: the error at a corner quad centre.

def linear(error, dx=1.0, dy=0.0):
    def gradient(row, column):
        return error * (dx * (column - CENTRE) + dy * (row - CENTRE)) / CENTRE
    return gradient


def quadratic(error):
    def gradient(row, column):
        return error * radius_squared((row, column)) / CORNER_SQUARED
    return gradient


def transfer(order, gradient, lsb_bits=2):
    """Differential output at every code, in units, each group's units scaled by its gradient.
    Both segmentations share the table: 2 LSB bits give quads of 4 units, 4 give groups of 16."""
    group = 1 << lsb_bits
    msb = np.array([group * (1 + gradient(*order[entry])) for entry in range(MSB_CELLS)])
    lsb_scale = 1 + gradient(*order[MSB_CELLS])
    codes = np.arange(64 * group)
    running = np.concatenate([[0.0], np.cumsum(msb)])
    on = running[codes >> lsb_bits] + lsb_scale * (codes & (group - 1))
    return 2 * on - on[-1]


def gradient_inl(order, gradient, lsb_bits=2):
    transfer_curve = transfer(order, gradient, lsb_bits)
    return inl_dnl(np.arange(transfer_curve.size), transfer_curve,
                   full_code=transfer_curve.size - 1).inl_max


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m boxsteer.order", file=sys.stderr)
        return 2
    write_table()
    drawn, plain = read_table(), row_order()
    print("gradient                    drawn order   row order   (endpoint INL, LSB)")
    cases = [("linear 0.9% along x", linear(0.009, 1, 0)),
             ("linear 0.9% along y", linear(0.009, 0, 1)),
             ("linear 0.9% diagonal", linear(0.009, 1, 1)),
             ("linear 0.9% antidiagonal", linear(0.009, 1, -1)),
             ("quadratic 0.9% at corner", quadratic(0.009))]
    for lsb_bits, title in ((2, "8-bit, quads of 4 units"), (4, "10-bit, groups of 16 units")):
        print(title)
        for name, gradient in cases:
            print(f"{name:27s} {gradient_inl(drawn, gradient, lsb_bits):11.3f} "
                  f"{gradient_inl(plain, gradient, lsb_bits):11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
