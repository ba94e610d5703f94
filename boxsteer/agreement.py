import sys
from pathlib import Path

import numpy as np

from . import blocks, model
from .blocks import HOLD
from .measure import FULL_CODE, MeasurementError, inl_dnl, integer_codes
from .model import CELLS, UNITS, Side
from .post import figure_text
from .record import read_record, require

# RECORDS OF THE ONE RUN

def cell_currents(path):
    """Each cell's current into the held outp, less the state with no cell there."""
    record = read_record(path)
    cells, current = require(record, ["cell", "i_p"], str(path))
    expected = np.arange(-1, CELLS)
    if cells.size != expected.size or np.any(np.abs(cells - expected) > 1e-6):
        raise MeasurementError(f"{path}: expected states -1 to {CELLS - 1} in order, "
                               f"found {cells.size} rows")
    return current[1:] - current[0]


def total_conductance(path):
    record = read_record(path)
    volts, current = require(record, ["v", "i_total"], str(path))
    if volts.size < 2 or np.ptp(volts) <= 0:
        raise MeasurementError(f"{path}: the output sweep needs two or more voltages")
    slope = np.polyfit(volts, current, 1)[0]
    if not slope < 0:
        raise MeasurementError(f"{path}: the array current does not fall as the output rises")
    return float(-slope)


def loads(path):
    record = read_record(path)
    volts, positive, negative = require(record, ["v", "i_p_load", "i_n_load"], str(path))
    return model.load_curve(volts, positive), model.load_curve(volts, negative)


def transistor_output(path):
    record = read_record(path)
    codes, outp, outn = require(record, ["code", "v(outp)", "v(outn)"], str(path))
    codes = integer_codes(codes)
    if codes.size != FULL_CODE + 1 or np.any(codes != np.arange(FULL_CODE + 1)):
        raise MeasurementError(f"{path}: expected every code 0 to {FULL_CODE} in order, "
                               f"found {codes.size} rows")
    return outp - outn


# COMPARISON

def sides(folder):
    """Both outputs of the model from the run's cell currents, output conductance and
    loads; the array's conductance is shared out by units, and both sides see the
    same cells."""
    folder = Path(folder)
    currents = cell_currents(folder / "cells.dat")
    conductance = total_conductance(folder / "conductance.dat")
    load_p, load_n = loads(folder / "loads.dat")
    per_cell = conductance * UNITS / np.sum(UNITS)
    return Side(currents, per_cell, HOLD, load_p), Side(currents, per_cell, HOLD, load_n)


def compare(folder):
    folder = Path(folder)
    positive, negative = sides(folder)
    currents = positive.current
    modelled = inl_dnl(np.arange(FULL_CODE + 1), model.static_output(positive, negative))
    measured = inl_dnl(np.arange(FULL_CODE + 1), transistor_output(folder / "codes.dat"))
    return {
        "inl_error_lsb": float(np.max(np.abs(modelled.inl - measured.inl))),
        "model_inl_lsb": modelled.inl_max,
        "transistor_inl_lsb": measured.inl_max,
        "transistor_dnl_lsb": measured.dnl_max,
        "cell_sigma_pct": 100 * float(np.std(currents[:model.MSB_CELLS])
                                      / np.mean(currents[:model.MSB_CELLS])),
    }


# ONE RUN

DECK = Path(__file__).resolve().parent.parent / "benches" / "static.sp"
SWEEP_SWITCH = "set sweep_codes = 1"


def deck_text(header, netlist, deck=DECK, codes=True):
    """The bench deck on the netlist that signoff gives, with its corner header and the
    hold voltage; without codes it leaves out the code sweep."""
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    array = ".include $ROOT/spice/array.spice"
    if array not in body:
        raise MeasurementError(f"{deck}: no include of the array to replace")
    if body.count(SWEEP_SWITCH) != 1:
        raise MeasurementError(f"{deck}: expected one line '{SWEEP_SWITCH}'")
    if not codes:
        body = body.replace(SWEEP_SWITCH, "set sweep_codes = 0")
    body = body.replace(array, f".include {netlist}").replace("$ROOT", str(blocks.ROOT))
    return f"{lines[0]}\n.include {header}\n.param hold={HOLD}\n{body}\n"


def simulate(folder, name="agreement", codes=True):
    header = blocks.environment("SIGNOFF_HEADER")
    netlist = blocks.environment("SIGNOFF_NETLIST")
    blocks.spiceinit(folder)
    blocks.run_deck(deck_text(header, netlist, codes=codes), folder, name)


def run(argv, name, codes, figures):
    """One run of the static deck in the signoff run folder, or the figures of the
    folder given, printed as signoff reads them."""
    if len(argv) > 1:
        print(f"usage: python3 -m boxsteer.{name} [RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        if argv:
            folder = Path(argv[0])
        else:
            folder = Path(blocks.environment("SIGNOFF_DIR"))
            simulate(folder, name, codes)
        lines = [figure_text(key, value) for key, value in figures(folder).items()]
    except ValueError as error:
        print(f"boxsteer.{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    return run(sys.argv[1:] if argv is None else argv, "agreement", True, compare)


if __name__ == "__main__":
    sys.exit(main())
