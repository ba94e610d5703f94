import numpy as np
import pytest

from boxsteer import blocks, dynamics, model
from boxsteer.measure import MeasurementError
from boxsteer.model import CELLS, MSB_CELLS, UNITS, Dynamics, Side
from boxsteer.record import write_record
from test_measure import FIRST_RISE, clocked_record, ideal_level

UNIT = 4e-6
LOAD = 250.0


def ideal_side(scale=None, conductance=0.0, load=(1 / LOAD, 0.0)):
    current = UNIT * UNITS.astype(float)
    if scale is not None:
        current = current * scale
    return Side(current, np.full(CELLS, conductance), 0.128, load)


# CELL STATES

def test_every_code_steers_its_own_number_of_units():
    for code in range(256):
        assert int(np.sum(UNITS[model.steered(code)])) == code


def test_cells_turn_on_in_number_order():
    assert np.flatnonzero(model.steered(9)).tolist() == [0, 1, MSB_CELLS]
    assert np.flatnonzero(model.steered(6)).tolist() == [0, MSB_CELLS + 1]
    with pytest.raises(MeasurementError):
        model.steered(256)


# STATIC

def test_ideal_cells_give_a_straight_line():
    out = model.static_output(ideal_side(), ideal_side())
    assert out[255] == pytest.approx(255 * UNIT * LOAD)
    assert out[0] == pytest.approx(-255 * UNIT * LOAD)
    assert np.max(np.abs(model.static_linearity(ideal_side(), ideal_side()).inl)) < 1e-9


@pytest.mark.parametrize("cell, error", [(0, 0.05), (0, -0.03), (40, 0.05)])
def test_one_strong_cell_gives_its_known_inl(cell, error):
    # Cell k of four units is on from code 4k + 4; the endpoint line takes it
    # at both ends, so INL = 8e (code - 255 [code >= 4k + 4] ...) / (510 + 8e)
    scale = np.ones(CELLS)
    scale[cell] += error
    result = model.static_linearity(ideal_side(scale), ideal_side(scale))
    codes = np.arange(256)
    on = codes >= 4 * cell + 4
    expected = 8 * error * (on - codes / 255) * 255 / (510 + 8 * error)
    assert np.allclose(result.inl, expected, atol=1e-9)


def test_strong_lsb_cell_shows_in_both_carries():
    # Cell 63 carries 1.5 units: steps of 3 and 1 differential units against an LSB of 2 * 255.5 / 255
    scale = np.ones(CELLS)
    scale[MSB_CELLS] = 1.5
    result = model.static_linearity(ideal_side(scale), ideal_side(scale))
    assert result.dnl[1] == pytest.approx(3 * 255 / 511 - 1, abs=1e-9)
    assert result.dnl[2] == pytest.approx(255 / 511 - 1, abs=1e-9)


def test_node_voltage_solves_its_equation():
    side = ideal_side(conductance=1e-9, load=(1 / LOAD, 2e-4))
    on = model.steered(200)
    v = side.voltage(on)
    load = v * (side.load[0] + side.load[1] * v)
    cells = np.sum(side.current[on] - side.conductance[on] * (v - side.hold))
    assert load == pytest.approx(cells, rel=1e-12)


def test_output_conductance_bows_one_side_and_cancels_in_the_difference():
    # Single-ended bow R N^2 / (4 Rimp) LSB at mid-scale, 0.2 LSB for 20 Mohm a unit
    rout = 20e6
    side = Side(UNIT * UNITS.astype(float), UNITS / rout, 0.0, (1 / LOAD, 0.0))
    codes = np.arange(256)
    positive = np.array([side.voltage(model.steered(code)) for code in codes])
    lsb = (positive[255] - positive[0]) / 255
    bow = np.max(np.abs(positive - positive[0] - lsb * codes)) / lsb
    assert bow == pytest.approx(LOAD * 255 ** 2 / (4 * rout), rel=0.02)
    differential = model.static_linearity(side, side)
    assert np.max(np.abs(differential.inl)) < 0.05 * bow


def test_load_curve_is_recovered():
    volts = np.array([0.0, 0.1, 0.2, 0.3])
    assert model.load_curve(volts, volts * (4e-3 + 1e-5 * volts)) == pytest.approx((4e-3, 1e-5))
    with pytest.raises(MeasurementError):
        model.load_curve(volts[:2], volts[:2])


def test_side_refuses_missing_or_bad_cells():
    with pytest.raises(MeasurementError):
        Side(np.ones(CELLS - 1), np.zeros(CELLS - 1), 0.1, (1e-3, 0))
    current = UNIT * UNITS.astype(float)
    current[5] = np.nan
    with pytest.raises(MeasurementError):
        Side(current, np.zeros(CELLS), 0.1, (1e-3, 0))
    with pytest.raises(MeasurementError):
        Side(UNIT * UNITS.astype(float), np.zeros(CELLS), 0.1, (0.0, 0))


# SPECTRUM

def tone(length=1024, bin_=49):
    return np.sin(2 * np.pi * bin_ * np.arange(length) / length)


def test_one_known_spur_sets_the_sfdr():
    n = np.arange(1024)
    record = tone() + 1e-3 * np.sin(2 * np.pi * 147 * n / 1024)
    assert model.sfdr(record) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(98, 147), (147, 98)])
def test_the_larger_spur_wins_in_either_place(first, second):
    n = np.arange(1024)
    record = tone() + 1e-3 * np.sin(2 * np.pi * first * n / 1024) \
        + 3e-3 * np.sin(2 * np.pi * second * n / 1024)
    assert model.sfdr(record) == pytest.approx(-20 * np.log10(3e-3), abs=1e-6)


def test_spurs_above_nyquist_are_left_out():
    n = np.arange(4096)
    record = tone(4096) + 1e-2 * np.sin(2 * np.pi * 700 * n / 4096) \
        + 1e-3 * np.sin(2 * np.pi * 98 * n / 4096)
    assert model.sfdr(record, last_bin=512) == pytest.approx(60.0, abs=1e-6)
    assert model.sfdr(record, last_bin=1000) == pytest.approx(40.0, abs=1e-6)


def test_sfdr_refuses_a_tone_outside_the_band():
    with pytest.raises(MeasurementError):
        model.sfdr(tone(), tone_bin=600)
    with pytest.raises(MeasurementError):
        model.sfdr(np.zeros(1024))


def test_ideal_eight_bit_tone_is_limited_by_its_codes():
    out = model.static_output(ideal_side(), ideal_side())
    value = model.tone_sfdr(out, model.STATIC_ONLY)
    assert 60 < value < 70


# DYNAMIC

def step_codes(length=64, at=8):
    codes = np.zeros(length, dtype=int)
    codes[at:length // 2] = 255
    return codes


def test_bias_memory_of_a_step_decays_as_set():
    terms = Dynamics(0.0, 1e-12, 0.0, 0.0, 1e-3, 40e-9)
    error = model.bias_error(step_codes(), terms)
    assert error[8] == pytest.approx(1e-3)
    assert error[9] == pytest.approx(1e-3 * np.exp(-0.5))
    assert error[7] == pytest.approx(0.0, abs=1e-9)
    assert error[32] == pytest.approx(1e-3 * (np.exp(-12) - 1), abs=1e-9)


def test_step_crosses_half_way_after_delay_and_tau_ln2():
    out = np.linspace(-0.255, 0.255, 256)
    delay, tau = 0.5e-9, 1e-9
    terms = Dynamics(delay, tau, 0.0, 0.0, 0.0, 20e-9)
    oversample = 2000
    record = model.waveform(step_codes(), out, terms, oversample)
    time = np.arange(record.size) * model.PERIOD / oversample
    start = 8 * model.PERIOD
    window = (time > start) & (time < start + 10e-9)
    crossing = np.interp(0.0, record[window], time[window]) - start
    assert crossing == pytest.approx(delay + tau * np.log(2), abs=0.02e-9)


def test_kick_area_adds_per_switching_cell():
    out = np.linspace(-0.255, 0.255, 256)
    quiet = Dynamics(0.2e-9, 0.5e-9, 0.0, 0.0, 0.0, 20e-9)
    kicked = Dynamics(0.2e-9, 0.5e-9, -1e-14, 3e-14, 0.0, 20e-9)
    difference = model.waveform(step_codes(), out, kicked) - model.waveform(step_codes(), out, quiet)
    step = model.PERIOD / model.OVERSAMPLE
    half = difference.size // 2
    up = np.sum(difference[8 * model.OVERSAMPLE:half]) * step
    down = np.sum(difference[half:]) * step
    assert up == pytest.approx(-1e-14 * CELLS, rel=1e-3)
    assert down == pytest.approx(3e-14 * CELLS, rel=1e-3)


def test_dynamics_refuse_bad_terms():
    with pytest.raises(MeasurementError):
        Dynamics(25e-9, 1e-9, 0, 0, 0, 1e-9)
    with pytest.raises(MeasurementError):
        Dynamics(1e-9, 0.0, 0, 0, 0, 1e-9)
    with pytest.raises(MeasurementError):
        Dynamics(1e-9, 1e-9, np.nan, 0, 0, 1e-9)


# NOISE

def test_signal_to_noise_of_a_known_noise():
    out = np.linspace(-0.255, 0.255, 256)
    assert model.signal_to_noise(out, 0.255 / np.sqrt(2) * 1e-4) == pytest.approx(80.0)
    with pytest.raises(MeasurementError):
        model.signal_to_noise(out, 0.0)


# BLOCK RESULTS

NETLIST = """* array, extracted by Magic
.subckt array vdd vss outp outn gp0
X0 a b c d sg13_lv_pmos w=1u l=1u
C0 outp vss 1e-13
C1 gp0 outp 2e-15
C2 outn vdd 3e-13
C3 outn outp 4e-15
C4 gp0 vdd 1e-12
.ends
.subckt unit vdd vbp vbc drain
.ends
"""


def test_output_wiring_sums_each_output(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert blocks.output_wiring(path) == pytest.approx((1.02e-13, 3e-13, 4e-15))
    assert "array" not in blocks.leaf_cells(path, tmp_path).read_text()


@pytest.mark.parametrize("text", [NETLIST.replace("array", "other"),
                                  NETLIST.replace("C2 outn vdd 3e-13", "C2 outn vdd three"),
                                  "\n".join(line for line in NETLIST.splitlines()
                                            if not line.startswith("C"))])
def test_output_wiring_refuses_a_bad_netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        blocks.output_wiring(path)


def side_columns(currents, slope, load):
    volts = np.array(blocks.SWEEP)
    columns = {"v-sweep": volts}
    for k in range(CELLS):
        columns[f"i(vp{k})"] = currents[k] - slope[k] * (volts - blocks.HOLD)
    columns["i(vloadp)"] = volts / load
    return columns


def test_side_from_its_hold_sweep(tmp_path):
    currents = UNIT * UNITS * (1 + 0.01 * np.sin(np.arange(CELLS)))
    slope = UNITS / 2e9
    write_record(tmp_path / "side_p.dat", side_columns(currents, slope, 251.0))
    side = blocks.side_from_record(tmp_path / "side_p.dat", "p", "vloadp")
    assert np.allclose(side.current, currents, rtol=1e-7)
    assert np.allclose(side.conductance, slope, rtol=1e-5)
    assert side.load[0] == pytest.approx(1 / 251.0, rel=1e-7)


def test_side_refuses_a_missing_cell_or_short_sweep(tmp_path):
    columns = side_columns(UNIT * UNITS, UNITS / 2e9, 250.0)
    del columns["i(vp17)"]
    write_record(tmp_path / "side_p.dat", columns)
    with pytest.raises(ValueError):
        blocks.side_from_record(tmp_path / "side_p.dat", "p", "vloadp")
    columns = side_columns(UNIT * UNITS, UNITS / 2e9, 250.0)
    write_record(tmp_path / "side_p.dat", {name: values[:3] for name, values in columns.items()})
    with pytest.raises(ValueError):
        blocks.side_from_record(tmp_path / "side_p.dat", "p", "vloadp")
    (tmp_path / "side_p.dat").write_text(" v-sweep i(vp0)\n 0.0 garbled\n")
    with pytest.raises(ValueError):
        blocks.side_from_record(tmp_path / "side_p.dat", "p", "vloadp")


def test_time_constant_of_one_pole(tmp_path):
    frequency = np.logspace(6, 10, 81)
    tau = 0.9e-9
    impedance = 500 / np.abs(1 + 2j * np.pi * frequency * tau)
    write_record(tmp_path / "impedance.dat", {"frequency": frequency, "impedance": impedance})
    assert blocks.time_constant(tmp_path / "impedance.dat") == pytest.approx(tau, rel=0.01)
    write_record(tmp_path / "impedance.dat", {"frequency": frequency[:20],
                                              "impedance": impedance[:20]})
    with pytest.raises(MeasurementError):
        blocks.time_constant(tmp_path / "impedance.dat")


def test_output_noise_needs_one_positive_value(tmp_path):
    write_record(tmp_path / "noise.dat", {"noise_total": [2.2e-5]})
    assert blocks.output_noise(tmp_path / "noise.dat") == pytest.approx(2.2e-5)
    write_record(tmp_path / "noise.dat", {"noise_total": [0.0]})
    with pytest.raises(ValueError):
        blocks.output_noise(tmp_path / "noise.dat")
    (tmp_path / "noise.dat").write_text("")
    with pytest.raises(ValueError):
        blocks.output_noise(tmp_path / "noise.dat")


# DYNAMIC TERMS TABLE

def test_table_gives_the_corner_and_refuses_others(tmp_path):
    path = tmp_path / "dynamics.csv"
    path.write_text("# test\ncorner,delay_ns,kick_on_pvs,kick_off_pvs,memory_ppm,memory_tau_ns\n"
                    "tt,1.0,-0.01,0.02,15,80\n")
    terms = dynamics.for_corner("tt", 0.9e-9, path)
    assert terms.delay == pytest.approx(1.0e-9 - 0.9e-9 * np.log(2))
    assert terms.kick_off == pytest.approx(2e-14)
    assert terms.memory == pytest.approx(15e-6)
    with pytest.raises(MeasurementError):
        dynamics.for_corner("nokit_corner", 0.9e-9, path)
    path.write_text("corner,delay_ns\ntt,0.6\n")
    with pytest.raises(MeasurementError):
        dynamics.for_corner("tt", 0.9e-9, path)
    with pytest.raises(MeasurementError):
        dynamics.for_corner("tt", 0.9e-9, tmp_path / "missing.csv")


def memory_step(memory=-300e-6, memory_tau=400e-9, periods=30, swap=False, back=True):
    codes = np.array([0] * 6 + [255] * periods + [0] * (3 if back else 0))
    levels = ideal_level(codes)
    after = np.arange(codes.size) - 6
    held = (after >= 0) & (codes == 255)
    levels = np.where(held, levels * (1 + memory * np.exp(-after * model.PERIOD / memory_tau)),
                      levels)
    columns = clocked_record(codes, levels)
    if swap:
        columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    return columns


def test_step_terms_of_a_known_step(tmp_path):
    write_record(tmp_path / "settling.dat", memory_step())
    terms = dynamics.step_terms(tmp_path / "settling.dat")
    # clocked_record steps 0.3 ns after the edge with a 0.2 ns pole
    assert terms["delay"] == pytest.approx(0.3e-9 + 0.2e-9 * np.log(2), abs=5e-12)
    assert terms["kick_on"] == pytest.approx(0.0, abs=1e-18)
    assert terms["kick_off"] == pytest.approx(0.0, abs=1e-18)
    assert terms["memory"] == pytest.approx(-300e-6, rel=1e-3)
    assert terms["memory_tau"] == pytest.approx(400e-9, rel=1e-3)


def test_wrong_way_area_of_a_known_dip(tmp_path):
    columns = memory_step()
    time = columns["time"]
    update = FIRST_RISE + 6 * model.PERIOD + model.PERIOD / 2
    # 4 mV deep and 0.5 ns wide below code 0 before the output rises: 1e-12 V s
    dip = 4e-3 * np.clip(1 - np.abs(time - update - 0.25e-9) / 0.25e-9, 0, None)
    columns["v(outp)"] = columns["v(outp)"] - dip / 2
    columns["v(outn)"] = columns["v(outn)"] + dip / 2
    write_record(tmp_path / "settling.dat", columns)
    terms = dynamics.step_terms(tmp_path / "settling.dat")
    assert terms["kick_on"] * CELLS == pytest.approx(-1e-12, rel=0.05)
    assert terms["kick_off"] == pytest.approx(0.0, abs=1e-18)


# 2 mV high and 0.5 ns wide above code 255 before the output falls: 0.5e-12 V s. A dip of the
# same size on the up step is there too, so a swapped edge reads the wrong one.
def test_wrong_way_area_of_the_step_back(tmp_path):
    columns = memory_step(periods=30)
    time = columns["time"]
    up = FIRST_RISE + 6 * model.PERIOD + model.PERIOD / 2
    down = FIRST_RISE + 36 * model.PERIOD + model.PERIOD / 2
    dip = 4e-3 * np.clip(1 - np.abs(time - up - 0.25e-9) / 0.25e-9, 0, None)
    bump = 2e-3 * np.clip(1 - np.abs(time - down - 0.25e-9) / 0.25e-9, 0, None)
    columns["v(outp)"] = columns["v(outp)"] + (bump - dip) / 2
    columns["v(outn)"] = columns["v(outn)"] - (bump - dip) / 2
    write_record(tmp_path / "settling.dat", columns)
    terms = dynamics.step_terms(tmp_path / "settling.dat")
    assert terms["kick_off"] * CELLS == pytest.approx(0.5e-12, rel=0.05)
    assert terms["kick_on"] * CELLS == pytest.approx(-1e-12, rel=0.05)


def test_step_terms_need_the_step_back(tmp_path):
    write_record(tmp_path / "settling.dat", memory_step(back=False))
    with pytest.raises(MeasurementError):
        dynamics.step_terms(tmp_path / "settling.dat")


def test_step_terms_refuse_a_short_hold_or_swapped_outputs(tmp_path):
    write_record(tmp_path / "settling.dat", memory_step(periods=5))
    with pytest.raises(MeasurementError):
        dynamics.step_terms(tmp_path / "settling.dat")
    write_record(tmp_path / "settling.dat", memory_step(swap=True))
    with pytest.raises(MeasurementError):
        dynamics.step_terms(tmp_path / "settling.dat")
    write_record(tmp_path / "settling.dat", memory_step(memory=0.0))
    with pytest.raises(MeasurementError):
        dynamics.step_terms(tmp_path / "settling.dat")


def test_committed_table_has_every_corner():
    table = dynamics.read_table()
    assert {"tt", "slow_cold", "fast_hot"} <= set(table)
