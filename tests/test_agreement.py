import numpy as np
import pytest

from boxsteer import agreement, model
from boxsteer.model import CELLS, UNITS, Side
from boxsteer.record import write_record

UNIT = 4e-6
LOAD = 250.0


def cell_currents():
    scale = 1 + 0.01 * np.cos(1.7 * np.arange(CELLS))
    return UNIT * UNITS * scale


def write_run(folder, bends=(), conductance=5e-8, codes=None):
    currents = cell_currents()
    write_record(folder / "cells.dat", {"cell": np.arange(-1, CELLS),
                                        "i_p": np.concatenate([[-4e-11], currents - 4e-11])})
    volts = np.linspace(0, 0.3, 7)
    write_record(folder / "conductance.dat", {"v": volts,
                                              "i_total": currents.sum() - conductance * (volts - 0.128)})
    write_record(folder / "loads.dat", {"v": volts, "i_p_load": volts / LOAD,
                                        "i_n_load": volts / (LOAD * 1.01)})
    per_cell = conductance * UNITS / UNITS.sum()
    out = model.static_output(Side(currents, per_cell, 0.128, (1 / LOAD, 0)),
                              Side(currents, per_cell, 0.128, (1 / (LOAD * 1.01), 0)))
    lsb = (out[255] - out[0]) / 255
    for code, size in bends:
        out[code] += size * lsb
    codes = np.arange(256) if codes is None else codes
    write_record(folder / "codes.dat", {"code": codes, "outp": 0.15 + out[codes] / 2,
                                        "outn": 0.15 - out[codes] / 2})


def test_model_meets_transistors_made_by_the_same_equation(tmp_path):
    write_run(tmp_path)
    figures = agreement.compare(tmp_path)
    assert figures["inl_error_lsb"] < 1e-4
    assert figures["cell_sigma_pct"] == pytest.approx(
        100 * np.std(cell_currents()[:63]) / np.mean(cell_currents()[:63]), rel=1e-6)


@pytest.mark.parametrize("bends, expected", [(((100, 0.12), (200, -0.05)), 0.12),
                                             (((100, -0.05), (200, 0.12)), 0.12)])
def test_largest_difference_wins_in_either_place(tmp_path, bends, expected):
    write_run(tmp_path, bends)
    assert agreement.compare(tmp_path)["inl_error_lsb"] == pytest.approx(expected, rel=1e-4)


def test_shuffled_codes_fail(tmp_path):
    codes = np.arange(256)
    codes[[10, 11]] = codes[[11, 10]]
    write_run(tmp_path, codes=codes)
    with pytest.raises(ValueError):
        agreement.compare(tmp_path)


@pytest.mark.parametrize("name", ["cells.dat", "conductance.dat", "loads.dat", "codes.dat"])
def test_missing_or_garbled_records_fail(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError):
        agreement.compare(tmp_path)
    write_run(tmp_path)
    text = (tmp_path / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(text[:-3] + [text[-3].replace("e", "x", 1)]) + "\n")
    with pytest.raises(ValueError):
        agreement.compare(tmp_path)


def test_a_missing_cell_state_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "cells.dat").read_text().splitlines()
    (tmp_path / "cells.dat").write_text("\n".join(lines[:30] + lines[31:]) + "\n")
    with pytest.raises(ValueError):
        agreement.compare(tmp_path)


def test_deck_takes_the_given_netlist(tmp_path):
    deck = tmp_path / "static.sp"
    deck.write_text("static\n.include $ROOT/spice/array.spice\n.include $ROOT/spice/load.spice\n"
                    ".control\nset sweep_codes = 1\n.endc\n.end\n")
    text = agreement.deck_text("/run/header.spice", "/run/cells.spice", deck)
    assert text.splitlines()[:4] == ["static", ".include /run/header.spice", ".param hold=0.128",
                                     ".include /run/cells.spice"]
    assert "$ROOT" not in text
    assert "set sweep_codes = 1" in text
    static = agreement.deck_text("/run/header.spice", "/run/cells.spice", deck, codes=False)
    assert "set sweep_codes = 0" in static and "set sweep_codes = 1" not in static


@pytest.mark.parametrize("body", [".include other.spice\n.control\nset sweep_codes = 1\n.endc\n",
                                  ".include $ROOT/spice/array.spice\n.control\n.endc\n"])
def test_deck_without_array_or_sweep_switch_fails(tmp_path, body):
    deck = tmp_path / "static.sp"
    deck.write_text("static\n" + body + ".end\n")
    with pytest.raises(ValueError):
        agreement.deck_text("/run/header.spice", "/run/cells.spice", deck)
