import numpy as np
import pytest

from boxsteer import cells10
from boxsteer.measure import MeasurementError
from boxsteer.record import write_record


def ideal(errors=None):
    currents = cells10.UNITS * 1e-6
    for cell, error in (errors or {}).items():
        currents[cell] *= 1 + error
    return currents


# KNOWN ANSWERS

def test_ideal_cells_are_linear():
    figures = cells10.figures(ideal())
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"]


def test_one_cell_high():
    # Cell 0 at 16 (1 + d) units: INL 16112 d / (1023 + 16 d) at code 16
    figures = cells10.figures(ideal({0: 0.01}))
    assert figures["inl_lsb"] == pytest.approx(161.12 / 1023.16, rel=1e-9)


def test_worst_of_two_cells_both_ways():
    figures = cells10.figures(ideal({0: 0.01, 31: 0.03}))
    assert figures["inl_lsb"] == pytest.approx(327.04 / 1023.64, rel=1e-9)
    figures = cells10.figures(ideal({0: 0.03, 31: 0.01}))
    assert figures["inl_lsb"] == pytest.approx(480.8 / 1023.64, rel=1e-9)


def test_binary_cell_low_gives_dnl_at_the_carry():
    # Cell 66 at 7.2 units: codes 7 to 8 step by 0.2 units and codes 15 to 16 by 1.8, with
    # an LSB of 1022.2 / 1023 units, so the carry holds the largest DNL
    figures = cells10.figures(ideal({66: -0.1}))
    lsb = 1022.2 / 1023
    assert figures["dnl_lsb"] == pytest.approx(1.8 / lsb - 1, rel=1e-9)


def test_swapped_sides_fail():
    with pytest.raises(MeasurementError):
        cells10.figures(-ideal())


# RECORDS

def test_record_reads_in_cell_order(tmp_path):
    path = tmp_path / "cells.dat"
    currents = ideal({5: 0.02})
    write_record(path, {"v-sweep": [1.08], **{f"i(vtail{k})": [currents[k]] for k in range(67)}})
    assert np.allclose(cells10.cell_currents(path), currents)


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.dat"
    write_record(path, {"v-sweep": [1.08], **{f"i(vtail{k})": [1e-6] for k in range(66)}})
    with pytest.raises(ValueError):
        cells10.cell_currents(path)


def test_reversed_current_fails(tmp_path):
    path = tmp_path / "cells.dat"
    write_record(path, {"v-sweep": [1.08], **{f"i(vtail{k})": [-1e-6] for k in range(67)}})
    with pytest.raises(MeasurementError):
        cells10.cell_currents(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "cells.dat"
    path.write_text("v-sweep i(vtail0)\n1.08 abc\n")
    with pytest.raises(ValueError):
        cells10.cell_currents(path)
    with pytest.raises(ValueError):
        cells10.cell_currents(tmp_path / "missing.dat")


def test_wrong_cell_count_fails():
    with pytest.raises(MeasurementError):
        cells10.transfer(np.ones(65) * 1e-6)
