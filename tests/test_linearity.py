import numpy as np
import pytest

from boxsteer import linearity
from boxsteer.model import CELLS, UNITS
from boxsteer.record import write_record

UNIT = 4e-6
LOAD = 250.0
CONDUCTANCE = 1e-9  # S, small enough to leave the known answers exact to 1e-5 LSB


def write_cells(folder, extra_units=None):
    units = UNITS.astype(float)
    for cell, extra in (extra_units or {}).items():
        units[cell] += extra
    currents = UNIT * units
    write_record(folder / "cells.dat", {"cell": np.arange(-1, CELLS),
                                        "i_p": np.concatenate([[-3e-11], currents - 3e-11])})
    volts = np.linspace(0, 0.3, 7)
    write_record(folder / "conductance.dat",
                 {"v": volts, "i_total": currents.sum() - CONDUCTANCE * (volts - 0.128)})
    write_record(folder / "loads.dat", {"v": volts, "i_p_load": volts / LOAD,
                                        "i_n_load": volts / LOAD})


def figures(folder, capsys):
    assert linearity.main([str(folder)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_ideal_cells_give_zero_error(tmp_path, capsys):
    write_cells(tmp_path)
    result = figures(tmp_path, capsys)
    assert result["inl_lsb"] < 1e-6 and result["dnl_lsb"] < 1e-6
    assert result["in_limits"] == 1 and result["monotonic"] == 1


# Half a unit too many in one unary cell. Cell 0 lifts codes 4 and up, which sit 0.5 x 251 / 255.5
# LSB above the endpoint line at code 4; cell 62 leaves codes up to 251 that far below it.
@pytest.mark.parametrize("cell", [0, 62])
def test_one_heavy_cell_in_either_place(tmp_path, capsys, cell):
    write_cells(tmp_path, {cell: 0.5})
    result = figures(tmp_path, capsys)
    assert result["inl_lsb"] == pytest.approx(0.5 * 251 / 255.5, abs=1e-5)
    assert result["dnl_lsb"] == pytest.approx(1.5 * 255 / 255.5 - 1, abs=1e-5)
    assert result["in_limits"] == 1 and result["dnl_quarter"] == 0


def test_heavy_and_light_cells_in_both_orders(tmp_path, capsys):
    write_cells(tmp_path, {0: 0.6, 40: -0.2})
    first = figures(tmp_path, capsys)
    write_cells(tmp_path, {0: -0.2, 40: 0.6})
    second = figures(tmp_path, capsys)
    assert first["dnl_lsb"] == pytest.approx(second["dnl_lsb"], abs=1e-6)
    assert first["dnl_lsb"] == pytest.approx(1.6 * 255 / 255.4 - 1, abs=1e-5)


def test_a_cell_that_steps_back_is_not_monotonic(tmp_path, capsys):
    write_cells(tmp_path, {63: 3.0})
    result = figures(tmp_path, capsys)
    assert result["monotonic"] == 0 and result["in_limits"] == 0


def test_written_record_holds_both_outputs(tmp_path):
    write_cells(tmp_path)
    path = linearity.write_sweep(tmp_path)
    text = path.read_text().splitlines()
    assert text[0].split() == ["code", "v(outp)", "v(outn)"]
    assert len(text) == 257
    outp_255 = float(text[-1].split()[1])
    assert outp_255 == pytest.approx(255 * UNIT * LOAD, rel=1e-6)


@pytest.mark.parametrize("name", ["cells.dat", "conductance.dat", "loads.dat"])
def test_missing_or_garbled_records_fail(tmp_path, capsys, name):
    write_cells(tmp_path)
    (tmp_path / name).unlink()
    assert linearity.main([str(tmp_path)]) == 1
    write_cells(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(lines[:-2] + [lines[-2][:12]]) + "\n")
    assert linearity.main([str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_cells_out_of_order_fail(tmp_path, capsys):
    write_cells(tmp_path)
    lines = (tmp_path / "cells.dat").read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    (tmp_path / "cells.dat").write_text("\n".join(lines) + "\n")
    assert linearity.main([str(tmp_path)]) == 1
