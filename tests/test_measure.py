import numpy as np
import pytest

from boxsteer import measure
from boxsteer.measure import MeasurementError, PolarityError

PERIOD = 20e-9
HIGH = 1.2
LSB = 2e-3
FIRST_RISE = 1.05e-9  # first rising clk crossing
DATA_LEAD = 6e-9  # d changes this long before its capture edge


def ideal_level(codes):
    return LSB * (np.asarray(codes, dtype=float) - 127.5)


def clock(time, inverted=False):
    corners = [(0.0, 0.0)]
    for start in np.arange(1e-9, time[-1] + PERIOD, PERIOD):
        corners += [(start, 0.0), (start + 0.1e-9, HIGH),
                    (start + 10e-9, HIGH), (start + 10.1e-9, 0.0)]
    t, v = np.array(corners).T
    clk = np.interp(time, t, v)
    return HIGH - clk if inverted else clk


def clocked_record(codes, levels=None, tau=0.2e-9, delay=0.3e-9, dt=20e-12):
    """Columns of a transient record in which code k is captured at
    FIRST_RISE + k * PERIOD and its level is reached with a first-order step
    from the following falling edge plus delay."""
    codes = np.asarray(codes)
    levels = ideal_level(codes) if levels is None else np.asarray(levels, dtype=float)
    stop = codes.size * PERIOD + 15e-9
    time = np.arange(0.0, stop + dt / 2, dt)

    columns = {"time": time, "v(clk)": clock(time)}
    change = FIRST_RISE + PERIOD * np.arange(codes.size) - DATA_LEAD
    index = np.clip(np.searchsorted(change, time, side="right") - 1, 0, None)
    for bit in range(8):
        columns[f"v(d{bit})"] = HIGH * ((codes[index] >> bit) & 1)

    update = FIRST_RISE + PERIOD * np.arange(codes.size) + PERIOD / 2 + delay
    step = np.searchsorted(update, time, side="right") - 1
    previous = np.where(step > 0, levels[np.clip(step - 1, 0, None)], levels[0])
    target = np.where(step >= 0, levels[np.clip(step, 0, None)], levels[0])
    elapsed = np.clip(time - update[np.clip(step, 0, None)], 0, None)
    out = target + (previous - target) * np.exp(-elapsed / tau)
    columns["v(outp)"] = 0.3 + out / 2
    columns["v(outn)"] = 0.3 - out / 2
    return columns


def bits_of(columns):
    return [columns[f"v(d{bit})"] for bit in range(8)]


def differential(columns):
    return columns["v(outp)"] - columns["v(outn)"]


# PERIOD DECODING

def test_periods_read_codes_and_settled_levels():
    codes = [200, 17, 0, 255, 128, 127, 5, 250]
    columns = clocked_record(codes)
    time = columns["time"]
    periods = measure.decode_periods(time, columns["v(clk)"], bits_of(columns))

    assert [period.code for period in periods] == codes[2:]
    assert periods[0].capture == pytest.approx(FIRST_RISE + 2 * PERIOD, abs=1e-12)
    assert periods[0].update == pytest.approx(periods[0].capture + PERIOD / 2, abs=1e-12)
    settled = measure.settled_values(time, differential(columns), periods)
    assert settled == pytest.approx(ideal_level(codes[2:]), abs=1e-9)


def test_settled_window_sits_before_the_next_update():
    codes = [0, 0, 40, 90]
    columns = clocked_record(codes)
    time = columns["time"]
    periods = measure.decode_periods(time, columns["v(clk)"], bits_of(columns))

    # A drift that restarts at every update edge makes the mean depend on
    # where the window lies, here 1.0 ns to 0.2 ns before the next one
    drift = np.zeros_like(time)
    for period in periods:
        inside = (time >= period.update) & (time < period.end)
        drift[inside] = 1e-3 * (time[inside] - period.update) / 1e-9
    settled = measure.settled_values(time, differential(columns) + drift, periods)
    assert settled - ideal_level(codes[2:]) == pytest.approx([19.4e-3, 19.4e-3], abs=1e-8)


def test_periods_need_a_toggling_clock():
    columns = clocked_record([0, 0, 1, 2])
    with pytest.raises(MeasurementError):
        measure.decode_periods(columns["time"], np.zeros_like(columns["time"]),
                               bits_of(columns))


def test_periods_refuse_data_that_moves_at_the_edge():
    columns = clocked_record([0, 0, 255, 0, 255])
    bits = bits_of(columns)
    bits[3] = np.full_like(bits[3], HIGH / 2)
    with pytest.raises(MeasurementError, match="d3"):
        measure.decode_periods(columns["time"], columns["v(clk)"], bits)


# STATIC LINEARITY

def bent_sweep(deviation):
    codes = np.arange(256)
    return codes, ideal_level(codes) + LSB * np.asarray(deviation, dtype=float)


def test_inl_dnl_of_a_bow():
    codes = np.arange(256)
    bow = 0.8 * codes * (255 - codes) / 127.5**2
    result = measure.inl_dnl(*bent_sweep(bow))

    assert result.lsb == pytest.approx(LSB, rel=1e-9)
    assert result.inl_max == pytest.approx(0.8 * 127 * 128 / 127.5**2, abs=1e-9)
    assert result.dnl_max == pytest.approx(0.8 * 254 / 127.5**2, abs=1e-9)
    assert result.monotonic


def test_inl_dnl_of_a_mid_scale_step():
    codes = np.arange(256)
    result = measure.inl_dnl(*bent_sweep(0.6 * (codes >= 128)))

    # The endpoint line stretches to 255.6 ideal LSB over the 255 steps
    scale = 255 / 255.6
    assert result.dnl[128] == pytest.approx(1.6 * scale - 1, abs=1e-9)
    assert result.dnl[127] == pytest.approx(scale - 1, abs=1e-9)
    assert np.isnan(result.dnl[0])
    assert result.inl[127] == pytest.approx(-76.2 / 255.6, abs=1e-9)
    assert result.inl[128] == pytest.approx(76.2 / 255.6, abs=1e-9)
    assert result.inl_max == pytest.approx(76.2 / 255.6, abs=1e-9)
    assert result.consecutive == 255


@pytest.mark.parametrize("first, last", [(0.7, -0.4), (0.4, -0.7), (-0.7, 0.4)])
def test_worst_code_at_either_end(first, last):
    deviation = np.zeros(256)
    deviation[1], deviation[254] = first, last
    result = measure.inl_dnl(*bent_sweep(deviation))

    assert result.inl_max == pytest.approx(0.7, abs=1e-9)
    assert result.dnl_max == pytest.approx(0.7, abs=1e-9)
    assert result.inl[1] == pytest.approx(first, abs=1e-9)
    assert result.inl[254] == pytest.approx(last, abs=1e-9)


def test_order_of_samples_does_not_matter():
    codes, volts = bent_sweep(np.sin(np.arange(256) / 9.0) * 0.3)
    reference = measure.inl_dnl(codes, volts)
    shuffle = np.random.default_rng(7).permutation(256)

    for order in (shuffle, np.arange(256)[::-1]):
        result = measure.inl_dnl(codes[order], volts[order])
        assert np.array_equal(result.codes, reference.codes)
        assert result.inl == pytest.approx(reference.inl, abs=1e-12)
        assert np.allclose(result.dnl, reference.dnl, equal_nan=True)
        assert result.deviation == pytest.approx(reference.deviation[order], abs=1e-12)
        assert result.inl_max == reference.inl_max


def test_swapped_outputs_raise():
    codes, volts = bent_sweep(np.zeros(256))
    with pytest.raises(PolarityError):
        measure.inl_dnl(codes, -volts)


def test_non_monotonic_code_is_flagged():
    deviation = np.zeros(256)
    deviation[64] = -1.2
    result = measure.inl_dnl(*bent_sweep(deviation))
    assert not result.monotonic
    assert result.dnl[64] == pytest.approx(-1.2, abs=1e-9)


def test_subset_uses_line_through_codes_0_and_255():
    codes = np.concatenate(([0, 255], np.arange(64, 128)))
    volts = ideal_level(codes)
    volts[codes == 100] += 0.35 * LSB
    result = measure.inl_dnl(codes, volts)

    assert result.inl_max == pytest.approx(0.35, abs=1e-9)
    assert result.dnl_max == pytest.approx(0.35, abs=1e-9)
    assert result.consecutive == 63
    assert np.isnan(result.dnl[result.codes == 64][0])


def test_repeated_code_keeps_its_worst_sample():
    codes = np.array([0, 255, 0, 1, 2, 255])
    volts = ideal_level(codes)
    volts[2] += 0.3 * LSB
    volts[0] -= 0.3 * LSB
    result = measure.inl_dnl(codes, volts)
    assert result.inl[0] == pytest.approx(0.0, abs=1e-9)
    assert result.inl_max == pytest.approx(0.3, abs=1e-9)


def test_endpoints_given_for_a_segment():
    codes = np.arange(64, 128)
    volts = ideal_level(codes) + 0.1 * LSB
    result = measure.inl_dnl(codes, volts, endpoints=(ideal_level(0), ideal_level(255)))
    assert result.inl == pytest.approx(np.full(64, 0.1), abs=1e-9)

    with pytest.raises(MeasurementError):
        measure.inl_dnl(codes, volts)


def test_fractional_code_raises():
    with pytest.raises(MeasurementError):
        measure.inl_dnl([0, 0.5, 255], [-0.255, 0.0, 0.255])


# SETTLING

STEP_TAU = 1e-9
STEP_DELAY = 0.5e-9
STEP_SETTLE = STEP_DELAY + STEP_TAU * np.log(255 / 0.5)


def full_scale_step(dt=5e-12):
    codes = [0] * 4 + [255] * 2
    columns = clocked_record(codes, tau=STEP_TAU, delay=STEP_DELAY, dt=dt)
    capture = FIRST_RISE + 4 * PERIOD
    return columns, capture


def test_settle_time_of_a_first_order_step():
    columns, capture = full_scale_step()
    time = measure.settle_time(columns["time"], columns["v(clk)"], differential(columns),
                               LSB, after=capture - 1e-9)
    assert time == pytest.approx(STEP_SETTLE, abs=3e-12)


def test_settle_time_follows_the_falling_edge():
    columns, capture = full_scale_step()
    inverted = clock(columns["time"], inverted=True)
    time = measure.settle_time(columns["time"], inverted, differential(columns),
                               LSB, after=capture - 1e-9)

    # Timed from the rising edge, the answer grows by about T/2
    assert time - STEP_SETTLE == pytest.approx(PERIOD / 2, abs=0.2e-9)


def test_settle_time_scales_with_tolerance():
    columns, capture = full_scale_step()
    time = measure.settle_time(columns["time"], columns["v(clk)"], differential(columns),
                               LSB, after=capture - 1e-9, tolerance=1.0)
    assert time == pytest.approx(STEP_DELAY + STEP_TAU * np.log(255), abs=3e-12)


# GLITCH

def triangle(time, start, width, height):
    rise = np.clip((time - start) / (width / 2), 0, None)
    return height * np.clip(1 - np.abs(rise - 1), 0, None)


def glitch_case(area=3e-12, delay=0.3e-9):
    codes = [127] * 4 + [128, 129, 129]
    columns = clocked_record(codes, tau=0.3e-9, delay=delay, dt=5e-12)
    time = columns["time"]
    periods = measure.decode_periods(time, columns["v(clk)"], bits_of(columns))
    major, reference = periods[2], periods[3]
    assert (major.code, reference.code) == (128, 129)

    width = 0.6e-9
    out = differential(columns) + triangle(time, major.update + 0.1e-9, width, 2 * area / width)
    return time, out, major, reference


@pytest.mark.parametrize("area", [3e-12, -3e-12])
def test_glitch_impulse_of_a_known_triangle(area):
    time, out, major, reference = glitch_case(area)
    assert measure.glitch_impulse(time, out, major, reference) == pytest.approx(3e-12, rel=1e-3)


def test_glitch_impulse_removes_the_lsb_step():
    time, out, major, reference = glitch_case(area=0.0, delay=0.8e-9)
    assert measure.step_area(time, out, major) == pytest.approx(-LSB * 1.1e-9, rel=1e-3)
    assert measure.glitch_impulse(time, out, major, reference) < 1e-16


def test_excursion_picks_its_own_period():
    time, out, major, reference = glitch_case(area=0.0)
    tail = 0.5 + triangle(time, major.update + 0.2e-9, 1e-9, 0.03)
    tail += triangle(time, reference.update + 0.2e-9, 1e-9, 0.05)
    assert measure.excursion(time, tail, major) == pytest.approx(0.03, rel=1e-3)
    assert measure.excursion(time, tail, reference) == pytest.approx(0.05, rel=1e-3)



# WRONG-WAY KICK

KICK_DELAY = 0.6e-9  # the step starts this long after the update edge


def kick_case(codes):
    columns = clocked_record(codes, tau=0.2e-9, delay=KICK_DELAY, dt=5e-12)
    time = columns["time"]
    periods = measure.decode_periods(time, columns["v(clk)"], bits_of(columns))
    index = next(k for k in range(1, len(periods)) if periods[k].code != periods[k - 1].code)
    start = measure.settled_value(time, differential(columns), periods[index - 1])
    return time, differential(columns), periods[index], start


def test_kick_of_a_rising_step():
    time, out, step, start = kick_case([0] * 4 + [255] * 2)
    out = out - triangle(time, step.update + 0.05e-9, 0.4e-9, 0.03)
    assert measure.wrong_way(time, out, step, start) == pytest.approx(0.03, rel=1e-3)


def test_kick_of_a_falling_step():
    time, out, step, start = kick_case([255] * 4 + [0] * 2)
    kicked = out + triangle(time, step.update + 0.05e-9, 0.4e-9, 0.03)
    assert measure.wrong_way(time, kicked, step, start) == pytest.approx(0.03, rel=1e-3)

    # The same dip on a falling step goes the right way
    dipped = out - triangle(time, step.update + 0.05e-9, 0.4e-9, 0.03)
    assert measure.wrong_way(time, dipped, step, start) == 0.0


def test_overshoot_is_no_kick():
    time, out, step, start = kick_case([0] * 4 + [255] * 2)
    out = out + triangle(time, step.update + 1e-9, 1e-9, 0.05)
    assert measure.wrong_way(time, out, step, start) == 0.0


def test_kick_outside_its_period_is_ignored():
    time, out, step, start = kick_case([0] * 4 + [255] * 2)
    out = out - triangle(time, step.update + 0.05e-9, 0.4e-9, 0.02)

    # A larger dip at the capture edge, before the switches move
    out = out - triangle(time, step.capture + 0.1e-9, 0.4e-9, 0.08)
    assert measure.wrong_way(time, out, step, start) == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.01, 0.025), (0.025, 0.01)])
def test_kick_is_the_deeper_dip(first, second):
    time, out, step, start = kick_case([0] * 4 + [255] * 2)
    out = out - triangle(time, step.update + 0.05e-9, 0.2e-9, first)
    out = out - triangle(time, step.update + 0.3e-9, 0.2e-9, second)
    assert measure.wrong_way(time, out, step, start) == pytest.approx(0.025, rel=1e-3)


def test_kick_without_a_step_raises():
    time, out, step, start = kick_case([0] * 4 + [255] * 2)
    flat = np.full_like(out, start)
    with pytest.raises(MeasurementError, match="no step"):
        measure.wrong_way(time, flat, step, start)


# SPECTRUM

def tones(*parts, size=32):
    k = np.arange(size)
    return 127.5 + sum(amplitude * np.sin(2 * np.pi * where * k / size + 0.3 * where)
                       for where, amplitude in parts)


@pytest.mark.parametrize("parts", [
    [(3, 1.0), (6, 0.003), (7, 0.01)],
    [(3, 1.0), (2, 0.01), (13, 0.003)],
    [(3, 1.0), (15, 0.01), (9, 0.002)],
])
def test_sfdr_of_known_spurs(parts):
    assert measure.sfdr(tones(*parts)) == pytest.approx(40.0, abs=1e-6)
    assert measure.sfdr(tones(*parts), tone_bin=3) == pytest.approx(40.0, abs=1e-6)


def test_sfdr_scales_a_spur_at_nyquist():
    samples = tones((3, 1.0)) + 0.01 * np.cos(np.pi * np.arange(32))
    assert measure.sfdr(samples) == pytest.approx(40.0, abs=1e-6)


def test_sfdr_against_a_larger_spur_is_negative():
    samples = tones((3, 0.1), (5, 1.0))
    assert measure.sfdr(samples, tone_bin=3) == pytest.approx(-20.0, abs=1e-6)
    assert measure.sfdr(samples) == pytest.approx(20.0, abs=1e-6)


# POWER

def supply_case(mean=1.5e-3):
    time = np.arange(0.0, 10 * PERIOD + 3e-9, 10e-12)
    clk = clock(time)
    current = -(mean + 3e-3 * np.sin(2 * np.pi * time / PERIOD))
    current[time < 2 * PERIOD] = -10e-3
    rising, _ = measure.kept_rising(time, clk)
    return time, current, rising


def test_power_over_whole_periods():
    time, current, rising = supply_case()
    assert rising[0] == pytest.approx(FIRST_RISE + 2 * PERIOD, abs=1e-12)
    power = measure.supply_power(time, current, 1.2, rising[0], rising[-1])
    assert power == pytest.approx(1.8e-3, rel=1e-4)


def test_power_of_a_sinking_supply_raises():
    time, current, rising = supply_case()
    with pytest.raises(MeasurementError):
        measure.supply_power(time, -current, 1.2, rising[0], rising[-1])


# GATE TIMING

def gate_wave(time, steps, level=HIGH, edge=20e-12):
    """A gate that ramps between 0 and level, its midpoint at each (time, rising) of steps."""
    wave = np.full(time.size, 0.0 if steps[0][1] else level)
    for at, rising in steps:
        start, stop = (0.0, level) if rising else (level, 0.0)
        ramp = np.clip((time - at) / edge + 0.5, 0, 1)
        wave = np.where(time >= at - edge / 2, start + (stop - start) * ramp, wave)
    return wave


UPDATE = FIRST_RISE + 3 * PERIOD + PERIOD / 2  # a falling edge after the skipped periods


def gate_record(delays, dt=2e-12):
    time = np.arange(0.0, UPDATE + PERIOD + 5e-9, dt)
    gates = {name: gate_wave(time, [(UPDATE + delay, True)]) for name, delay in delays.items()}
    return time, clock(time), gates


def falling_edge_at_update(time):
    _, falling = measure.clock_edges(time, clock(time))
    return falling[np.argmin(np.abs(falling - UPDATE))]


def test_gate_delays_and_spread():
    time, clk, gates = gate_record({"a": 100e-12, "b": 130e-12})
    steps = measure.gate_steps(time, clk, gates, HIGH / 2)
    assert len(steps) == 1
    edge, delays = steps[0]
    assert edge == pytest.approx(falling_edge_at_update(time), abs=1e-12)
    shift = UPDATE - edge
    assert delays["a"] == pytest.approx(100e-12 + shift, abs=1e-12)
    assert delays["b"] == pytest.approx(130e-12 + shift, abs=1e-12)
    assert measure.spread(delays) == pytest.approx(30e-12, abs=0.5e-12)


def test_spread_is_largest_minus_smallest_in_both_orders():
    assert measure.spread({"a": 5e-12, "b": 2e-12, "c": 9e-12}) == pytest.approx(7e-12)
    assert measure.spread({"a": 9e-12, "b": 2e-12, "c": 5e-12}) == pytest.approx(7e-12)


def test_gate_that_does_not_switch_fails():
    time, clk, gates = gate_record({"a": 100e-12})
    gates["b"] = np.zeros(time.size)
    with pytest.raises(MeasurementError, match="b did not switch"):
        measure.gate_steps(time, clk, gates, HIGH / 2)


def test_gate_that_bounces_fails():
    time, clk, _ = gate_record({})
    gates = {"a": gate_wave(time, [(UPDATE + 100e-12, True), (UPDATE + 300e-12, False)])}
    with pytest.raises(MeasurementError, match="crosses 2 times"):
        measure.gate_steps(time, clk, gates, HIGH / 2)


def test_gate_timing_needs_gates_and_two_delays():
    time, clk, _ = gate_record({})
    with pytest.raises(MeasurementError):
        measure.gate_steps(time, clk, {}, HIGH / 2)
    with pytest.raises(MeasurementError):
        measure.spread({"a": 1e-12})


# TEN-BIT CODES

def test_ten_bit_inl_dnl_known_answer():
    codes = np.arange(1024)
    volts = -0.25 + 0.5 * codes / 1023
    volts[512] += 0.5 / 1023 * 0.3
    result = measure.inl_dnl(codes, volts, full_code=1023)
    assert result.inl_max == pytest.approx(0.3, rel=1e-6)
    assert result.dnl[512] == pytest.approx(0.3, rel=1e-6)
    assert result.dnl[513] == pytest.approx(-0.3, rel=1e-6)


def test_ten_bit_codes_past_full_scale_fail():
    with pytest.raises(measure.MeasurementError):
        measure.inl_dnl(np.arange(1025), np.linspace(-0.25, 0.25, 1025), full_code=1023)
    with pytest.raises(measure.MeasurementError):
        measure.inl_dnl(np.arange(1023), np.linspace(-0.25, 0.25, 1023), full_code=1023)
