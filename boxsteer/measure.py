from dataclasses import dataclass

import numpy as np

CODES = 256
FULL_CODE = CODES - 1
SKIP_PERIODS = 2
WINDOW_START = 1.0e-9  # settled window, before the next update edge
WINDOW_STOP = 0.2e-9


class MeasurementError(ValueError):
    pass


class PolarityError(MeasurementError):
    pass


# CLOCK AND PERIODS

@dataclass(frozen=True)
class Period:
    code: int
    capture: float  # rising clk crossing that loads the code
    update: float  # next falling crossing, where the cells switch
    end: float  # falling crossing after that

    @property
    def window(self):
        return self.end - WINDOW_START, self.end - WINDOW_STOP


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("time axis has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time axis is not increasing")
    return time


def crossings(time, v, level):
    above = np.asarray(v) > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = time[index], time[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return at[above[index + 1]], at[~above[index + 1]]


def logic_level(clk):
    high = float(np.max(clk))
    low = float(np.min(clk))
    if high <= 0 or low > 0.1 * high:
        raise MeasurementError(f"clk does not toggle (min {low:.3g} V, max {high:.3g} V)")
    return high


def clock_edges(time, clk):
    time = check_time(time)
    clk = np.asarray(clk, dtype=float)
    rising, falling = crossings(time, clk, logic_level(clk) / 2)
    if rising.size < 2 or falling.size < 2:
        raise MeasurementError("fewer than two clk periods in the record")
    return rising, falling


def clock_period(rising):
    return float(np.median(np.diff(rising)))


def kept_rising(time, clk, skip=SKIP_PERIODS):
    rising, falling = clock_edges(time, clk)
    start = time[0] + skip * clock_period(rising)
    return rising[rising >= start], falling


def decode_periods(time, clk, bits, skip=SKIP_PERIODS):
    """Return one Period per captured code whose settled window lies in the record.

    bits holds the d columns, LSB first. They are taken at the clk logic level
    because the register and the clock run from the same supply.
    """
    time = check_time(time)
    clk = np.asarray(clk, dtype=float)
    level = logic_level(clk)
    rising, falling = kept_rising(time, clk, skip)

    periods = []
    for capture in rising:
        next_falling = np.searchsorted(falling, capture, side="right")
        if next_falling + 1 >= falling.size:
            break
        update, end = falling[next_falling], falling[next_falling + 1]
        if end > time[-1]:
            break

        code = 0
        for weight, bit in enumerate(bits):
            value = np.interp(capture, time, bit) / level
            if 0.25 < value < 0.75:
                raise MeasurementError(f"d{weight} is between levels at the clk edge "
                                       f"at {capture * 1e9:.3f} ns")
            code |= int(value >= 0.5) << weight
        periods.append(Period(code, float(capture), float(update), float(end)))

    if not periods:
        raise MeasurementError("no complete clk period after the first "
                               f"{skip} periods")
    return periods


# GATE TIMING

def gate_steps(time, clk, gates, level, skip=SKIP_PERIODS):
    """Delay from each falling clk edge at which the gates switch to every gate's crossing of
    level, as a list of (edge, {name: delay}).

    An edge counts when any gate crosses before the next falling edge, and then every gate must
    cross exactly once.
    """
    time = check_time(time)
    clk = np.asarray(clk, dtype=float)
    rising, falling = clock_edges(time, clk)
    falling = falling[falling >= time[0] + skip * clock_period(rising)]
    if not gates:
        raise MeasurementError("no gate waveforms")
    found = {name: np.sort(np.concatenate(crossings(time, np.asarray(v, dtype=float), level)))
             for name, v in gates.items()}

    steps = []
    for edge, stop in zip(falling, list(falling[1:]) + [time[-1]]):
        delays = {}
        for name, at in found.items():
            inside = at[(at > edge) & (at <= stop)]
            if inside.size > 1:
                raise MeasurementError(f"{name} crosses {inside.size} times after the edge "
                                       f"at {edge * 1e9:.3f} ns")
            if inside.size:
                delays[name] = float(inside[0] - edge)
        if delays:
            missing = sorted(set(gates) - set(delays))
            if missing:
                raise MeasurementError(f"{', '.join(missing)} did not switch at the edge at "
                                       f"{edge * 1e9:.3f} ns")
            steps.append((float(edge), delays))
    return steps


def spread(delays):
    """Largest minus smallest delay, in s."""
    values = np.array(list(delays.values()), dtype=float)
    if values.size < 2:
        raise MeasurementError("a spread needs two or more delays")
    return float(np.ptp(values))


# AVERAGES AND AREAS

def segment(time, v, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"interval {start * 1e9:.3f} to {stop * 1e9:.3f} ns "
                               "is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, v)


def window_mean(time, v, start, stop):
    points, values = segment(time, v, start, stop)
    return float(np.trapezoid(values, points) / (stop - start))


def settled_value(time, v, period):
    return window_mean(time, v, *period.window)


def settled_values(time, v, periods):
    return np.array([settled_value(time, v, period) for period in periods])


# STATIC LINEARITY

@dataclass(frozen=True)
class Linearity:
    codes: np.ndarray  # distinct codes, ascending
    inl: np.ndarray  # LSB per code
    dnl: np.ndarray  # LSB per code, NaN where code - 1 is absent
    deviation: np.ndarray  # LSB per sample, in the order given
    lsb: float  # V
    monotonic: bool

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.deviation)))

    @property
    def dnl_max(self):
        known = self.dnl[~np.isnan(self.dnl)]
        return float(np.max(np.abs(known))) if known.size else float("nan")

    @property
    def consecutive(self):
        return int(np.count_nonzero(~np.isnan(self.dnl)))


def integer_codes(codes, full_code=FULL_CODE):
    codes = np.asarray(codes, dtype=float)
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > 1e-6):
        raise MeasurementError("codes are not integers")
    if np.any(rounded < 0) or np.any(rounded > full_code):
        raise MeasurementError(f"codes outside 0 to {full_code}")
    return rounded.astype(int)


def check_polarity(zero, full, full_code=FULL_CODE):
    if not (full > 0 > zero):
        raise PolarityError(f"outp - outn is {zero * 1e3:.4g} mV at code 0 and "
                            f"{full * 1e3:.4g} mV at code {full_code}; expected "
                            "negative then positive (outp and outn swapped?)")


def inl_dnl(codes, volts, endpoints=None, full_code=FULL_CODE):
    """Endpoint-fit INL and DNL of outp - outn.

    Samples may come in any order and a code may repeat. The endpoint line runs
    through the mean of the code 0 and full-code samples unless endpoints gives
    those two voltages; full_code is 1023 for the 10-bit variant. INL per code
    and DNL use the mean of each code, while deviation keeps every sample, so a
    code that settles differently on its second visit still counts.
    """
    codes = integer_codes(codes, full_code)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("codes and volts differ in shape or are empty")
    if not np.all(np.isfinite(volts)):
        raise MeasurementError("non-finite output voltage")

    distinct = np.unique(codes)
    means = np.array([volts[codes == code].mean() for code in distinct])
    if endpoints is None:
        if distinct[0] != 0 or distinct[-1] != full_code:
            raise MeasurementError(f"codes 0 and {full_code} are needed for the endpoint fit")
        endpoints = (means[0], means[-1])
    zero, full = endpoints
    check_polarity(zero, full, full_code)
    lsb = (full - zero) / full_code

    ideal = zero + lsb * distinct
    inl = (means - ideal) / lsb
    deviation = (volts - (zero + lsb * codes)) / lsb

    dnl = np.full(distinct.size, np.nan)
    step = np.diff(distinct) == 1
    dnl[1:][step] = np.diff(means)[step] / lsb - 1

    monotonic = bool(np.all(np.diff(means) > 0))
    return Linearity(distinct, inl, dnl, deviation, float(lsb), monotonic)


# SETTLING

def settle_time(time, clk, v, lsb, after=None, tolerance=0.5):
    """Time from the first update edge (falling clk crossing) after `after`
    until v stays within tolerance * lsb of the settled value of that period."""
    time = check_time(time)
    v = np.asarray(v, dtype=float)
    _, falling = clock_edges(time, clk)
    if after is not None:
        falling = falling[falling > after]
    if falling.size < 2:
        raise MeasurementError("no complete period after the requested time")
    period = Period(-1, float("nan"), float(falling[0]), float(falling[1]))

    final = settled_value(time, v, period)
    points, values = segment(time, v, period.update, period.window[1])
    error = np.abs(values - final) - tolerance * abs(lsb)
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= points.size:
        raise MeasurementError("output is not settled in its settled window")
    t0, t1 = points[last], points[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1) - period.update)


# GLITCH

def step_area(time, v, period, final=None):
    """Area of v minus its settled value over the period after the update edge, in V*s."""
    if final is None:
        final = settled_value(time, v, period)
    points, values = segment(time, v, period.update, period.end)
    return float(np.trapezoid(values - final, points))


def glitch_impulse(time, v, major, reference):
    """Net area of the major transition with the plain one-LSB step of the
    reference transition taken off, magnitude, in V*s."""
    return abs(step_area(time, v, major) - step_area(time, v, reference))


def excursion(time, v, period):
    final = settled_value(time, v, period)
    _, values = segment(time, v, period.update, period.end)
    return float(np.max(np.abs(values - final)))


def wrong_way(time, v, period, start):
    """Largest excursion of v past start, against the direction of the step that
    the period's update edge makes, in V. It is zero when v never crosses start."""
    final = settled_value(time, v, period)
    if final == start:
        raise MeasurementError(f"no step at the update edge at {period.update * 1e9:.3f} ns")
    _, values = segment(time, v, period.update, period.end)
    against = (start - values) * np.sign(final - start)
    return float(max(0.0, np.max(against)))


# SPECTRUM

def amplitudes(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise MeasurementError("spectrum needs at least four samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("non-finite sample")
    size = samples.size
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / size
    spectrum[0] /= 2
    # A tone at Nyquist lands whole in one real bin, so halve it to the same
    # scale as the others
    if size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sfdr(samples, tone_bin=None):
    """Spurious-free dynamic range of a coherent record, no window, in dBc."""
    spectrum = amplitudes(samples)
    if tone_bin is None:
        tone_bin = 1 + int(np.argmax(spectrum[1:]))
    if not 0 < tone_bin < spectrum.size:
        raise MeasurementError(f"tone bin {tone_bin} outside 1 to {spectrum.size - 1}")
    others = np.delete(spectrum[1:], tone_bin - 1)
    if others.size == 0:
        raise MeasurementError("no bin besides the tone")
    tone, spur = spectrum[tone_bin], float(np.max(others))
    if tone <= 0:
        raise MeasurementError("no signal in the tone bin")
    if spur == 0:
        return float("inf")
    return float(20 * np.log10(tone / spur))


# POWER

def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop], in W.

    ngspice reports the current of a sourcing supply as negative, so the
    sign is turned and a supply that sinks on average is an error.
    """
    time = check_time(time)
    power = -vdd * window_mean(time, current, start, stop)
    if power <= 0:
        raise MeasurementError(f"supply sinks {-power * 1e3:.4g} mW on average; "
                               "expected the ngspice sign of a sourcing supply")
    return power
