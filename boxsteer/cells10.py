import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .blocks import ROOT, run_deck, spiceinit
from .measure import MeasurementError, inl_dnl
from .post import environment
from .record import read_record, require

MSB_CELLS = 63
UNITS = np.array([16] * MSB_CELLS + [1, 2, 4, 8])
CELLS = UNITS.size
FULL_CODE = 1023
TAIL = 0.5  # V, every tail held
VDD = 1.08
SEEDS = range(1, 41)
WORKERS = 6
CORNERS = {
    "tt": ("tt_mismatch", "typ", 27),
    "slow_cold": ("ss_mismatch", "wcs", -40),
    "fast_hot": ("ff_mismatch", "bcs", 125),
}


# DECK

def header(corner, seed):
    process, passives, temp = CORNERS[corner]
    models = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={VDD}",
    ])


def deck(corner, seed):
    lines = [
        "cells10: bias10 and the unit10 sources of the 67 cells, each cell on its own held tail",
        header(corner, seed),
        ".include cells.spice",
        "",
        "* SUPPLY AND REFERENCE",
        "vvdd vdd 0 {vdd}",
        "iref iref 0 10u",
        "rref iref 0 20meg",
        "xbias vdd 0 iref vbp vbc bias10",
        "",
        "* CELLS",
    ]
    for k in range(CELLS):
        lines += [f"xunit{k}_{index} vdd vbp vbc tail{k} unit10" for index in range(UNITS[k])]
        lines.append(f"vtail{k} tail{k} 0 {TAIL}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vvdd {VDD} {VDD} 1",
        "wrdata cells.dat " + " ".join(f"i(vtail{k})" for k in range(CELLS)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leaf_cells(folder):
    """bias10 and unit10 from their xschem netlists, whose subckt lines xschem comments out."""
    text = []
    for name in ("bias10", "unit10"):
        path = ROOT / "build" / "xschem" / f"{name}.spice"
        if not path.is_file():
            raise MeasurementError(f"{path}: no netlist; run make netlists")
        for line in path.read_text().splitlines():
            if line.startswith("**.subckt") or line.startswith("**.ends"):
                line = line[2:]
            if line.strip() != ".end":
                text.append(line)
    (Path(folder) / "cells.spice").write_text("\n".join(text) + "\n")


# RESULTS

def cell_currents(path):
    """Current of each cell into its tail source, in cell order."""
    names = [f"i(vtail{k})" for k in range(CELLS)]
    columns = require(read_record(path), names, str(path))
    if any(column.size != 1 for column in columns):
        raise MeasurementError(f"{path}: expected one operating point")
    currents = np.array([column[0] for column in columns])
    if np.any(currents <= 0):
        raise MeasurementError(f"{path}: a cell current is zero or flows the wrong way")
    return currents


def transfer(currents):
    """Ioutp - Ioutn at every code, with cells 0 to m - 1 of the unary part (m = code / 16) and
    the binary cells 63 to 66 on bits 0 to 3 steered to outp."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CELLS,):
        raise MeasurementError(f"expected {CELLS} cell currents, got shape {currents.shape}")
    codes = np.arange(FULL_CODE + 1)
    unary = np.concatenate([[0.0], np.cumsum(currents[:MSB_CELLS])])[codes >> 4]
    binary = sum(currents[MSB_CELLS + bit] * ((codes >> bit) & 1) for bit in range(4))
    return 2 * (unary + binary) - np.sum(currents)


def figures(currents):
    linearity = inl_dnl(np.arange(FULL_CODE + 1), transfer(currents), full_code=FULL_CODE)
    msb = np.asarray(currents[:MSB_CELLS])
    return {
        "inl_lsb": linearity.inl_max,
        "dnl_lsb": linearity.dnl_max,
        "monotonic": linearity.monotonic,
        # A cell of 16 units averages 16 draws
        "unit_sigma_pct": 4 * 100 * float(np.std(msb) / np.mean(msb)),
    }


# RUNS

def run_one(folder, corner, seed):
    folder = Path(folder) / corner / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    leaf_cells(folder)
    run_deck(deck(corner, seed), folder, "cells10")
    return figures(cell_currents(folder / "cells.dat"))


def summary(corner, results):
    inl = np.array([result["inl_lsb"] for result in results])
    dnl = np.array([result["dnl_lsb"] for result in results])
    inside = int(np.sum((inl <= 1.0) & (dnl <= 0.5)))
    monotonic = sum(result["monotonic"] for result in results)
    sigma = np.mean([result["unit_sigma_pct"] for result in results])
    return (f"{corner:10s} {inside:3d} of {len(results)} {monotonic:3d} of {len(results)} "
            f"{inl.max():8.3f} {np.median(inl):8.3f} {dnl.max():8.3f} {sigma:8.2f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m boxsteer.cells10 RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        jobs = [(corner, seed) for corner in CORNERS for seed in SEEDS]
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: run_one(argv[0], *job), jobs))
    except ValueError as error:
        print(f"boxsteer.cells10: {error}", file=sys.stderr)
        return 1
    print("corner     in limits  monotonic  INL max  INL med  DNL max  unit sigma %")
    for corner in CORNERS:
        print(summary(corner, [result for (name, _), result in zip(jobs, results) if name == corner]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
