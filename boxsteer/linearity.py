import sys
from pathlib import Path

import numpy as np

from . import agreement, model, post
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


def figures(folder):
    return post.linearity(write_sweep(folder))


def main(argv=None):
    return agreement.run(sys.argv[1:] if argv is None else argv, "linearity", False, figures)


if __name__ == "__main__":
    sys.exit(main())
