import sys
from pathlib import Path

import numpy as np

from . import agreement, blocks, model, post
from .measure import FULL_CODE
from .record import write_record


def write_sweep(folder):
    """outp and outn at every code, from the run's cell currents, output conductance and
    loads, in the record that a code sweep would write."""
    folder = Path(folder)
    outp, outn = model.static_sides(*agreement.sides(folder))
    path = folder / "linearity.dat"
    write_record(path, {"code": np.arange(FULL_CODE + 1), "v(outp)": outp, "v(outn)": outn})
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m boxsteer.linearity [RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        if argv:
            folder = Path(argv[0])
        else:
            folder = Path(blocks.environment("SIGNOFF_DIR"))
            agreement.simulate(folder, "linearity", codes=False)
        figures = post.linearity(write_sweep(folder))
        lines = [post.figure_text(name, value) for name, value in figures.items()]
    except ValueError as error:
        print(f"boxsteer.linearity: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
