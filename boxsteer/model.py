from dataclasses import dataclass

import numpy as np

from .measure import CODES, FULL_CODE, MeasurementError, amplitudes, inl_dnl

MSB_CELLS = 63
CELLS = MSB_CELLS + 2
UNITS = np.array([4] * MSB_CELLS + [1, 2])
PERIOD = 20e-9
RECORD = 1024
TONE_BIN = 49
OVERSAMPLE = 32


# CELL STATES

def steered(code):
    """True for each cell that the code steers to outp: cells 0 to m - 1 of the
    unary part (m = code / 4), then cell 63 on bit 0 and cell 64 on bit 1."""
    code = int(code)
    if not 0 <= code <= FULL_CODE:
        raise MeasurementError(f"code {code} outside 0 to {FULL_CODE}")
    on = np.zeros(CELLS, dtype=bool)
    on[:code >> 2] = True
    on[MSB_CELLS] = bool(code & 1)
    on[MSB_CELLS + 1] = bool(code & 2)
    return on


# STATIC

@dataclass(frozen=True)
class Side:
    """One output: every cell's current into it at the hold voltage, each cell's
    output conductance there, and the load's current i = v (c1 + c2 v)."""
    current: np.ndarray  # A
    conductance: np.ndarray  # S
    hold: float  # V
    load: tuple  # (c1 in S, c2 in S/V)

    def __post_init__(self):
        for name in ("current", "conductance"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (CELLS,) or not np.all(np.isfinite(values)):
                raise MeasurementError(f"{name} needs {CELLS} finite values, got shape {values.shape}")
            object.__setattr__(self, name, values)
        if np.any(self.current <= 0):
            raise MeasurementError("a cell current is zero or negative")
        c1, c2 = (float(value) for value in self.load)
        if not c1 > 0:
            raise MeasurementError(f"load conductance {c1:.4g} S is not positive")
        object.__setattr__(self, "load", (c1, c2))

    def voltage(self, on):
        """Node voltage with the cells in `on` feeding this side.

        Each cell gives I_k - g_k (v - v0), so the node solves
        c2 v^2 + (c1 + G) v - (I + G v0) = 0 with G and I summed over `on`.
        """
        conductance = float(np.sum(self.conductance[on]))
        source = float(np.sum(self.current[on])) + conductance * self.hold
        c1, c2 = self.load
        linear = c1 + conductance
        if abs(c2) < 1e-12 * linear:
            return source / linear
        discriminant = linear ** 2 + 4 * c2 * source
        if discriminant < 0:
            raise MeasurementError("load curve has no solution at this current")
        return (2 * source) / (linear + np.sqrt(discriminant))


def load_curve(volts, amperes):
    """Fit i = v (c1 + c2 v) through the origin to a load's measured points."""
    volts = np.asarray(volts, dtype=float)
    amperes = np.asarray(amperes, dtype=float)
    if volts.shape != amperes.shape or volts.size < 3:
        raise MeasurementError("a load curve needs three or more points")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amperes)):
        raise MeasurementError("non-finite load point")
    basis = np.column_stack([volts, volts ** 2])
    (c1, c2), *_ = np.linalg.lstsq(basis, amperes, rcond=None)
    return float(c1), float(c2)


def static_sides(positive, negative):
    """outp and outn at every code."""
    outp, outn = np.empty(CODES), np.empty(CODES)
    for code in range(CODES):
        on = steered(code)
        outp[code], outn[code] = positive.voltage(on), negative.voltage(~on)
    return outp, outn


def static_output(positive, negative):
    """outp - outn at every code."""
    outp, outn = static_sides(positive, negative)
    return outp - outn


def static_linearity(positive, negative):
    return inl_dnl(np.arange(CODES), static_output(positive, negative))


# DYNAMIC

@dataclass(frozen=True)
class Dynamics:
    delay: float  # s, update edge to the output's step
    tau: float  # s, output time constant
    kick_on: float  # V s on outp - outn, each cell that turns on
    kick_off: float  # V s on outp - outn, each cell that turns off
    memory: float  # gain error in the first period after a 0 to 255 step
    memory_tau: float  # s, its recovery

    def __post_init__(self):
        for name in ("delay", "tau", "kick_on", "kick_off", "memory", "memory_tau"):
            if not np.isfinite(getattr(self, name)):
                raise MeasurementError(f"dynamic term {name} is not finite")
        if not 0 <= self.delay < PERIOD:
            raise MeasurementError(f"delay {self.delay:.3g} s is outside one period")
        if self.tau <= 0 or self.memory_tau <= 0:
            raise MeasurementError("time constants must be positive")


STATIC_ONLY = Dynamics(0.0, 1e-15, 0.0, 0.0, 0.0, PERIOD)


def tone_codes(length=RECORD, tone_bin=TONE_BIN):
    index = np.arange(length)
    return np.rint(FULL_CODE / 2 * (1 + np.sin(2 * np.pi * tone_bin * index / length))).astype(int)


def bias_error(codes, dynamics):
    """Relative gain error of every sample from the bias lines' memory.

    Each code step kicks the lines by memory * step / 255, and the kick decays
    with memory_tau; the record is periodic, so the sum wraps round.
    """
    steps = np.diff(codes, prepend=codes[-1]) / FULL_CODE
    decay = np.exp(-PERIOD / dynamics.memory_tau)
    response = decay ** np.arange(codes.size)
    return dynamics.memory * np.real(np.fft.ifft(np.fft.fft(steps) * np.fft.fft(response)))


def waveform(codes, out, dynamics, oversample=OVERSAMPLE):
    """outp - outn over one periodic record, oversample points per period.

    Every period holds its static level, scaled by the bias error, reached
    through one pole after the delay; each cell that turns on or off adds its
    kick through the same pole.
    """
    codes = np.asarray(codes, dtype=int)
    levels = out[codes] * (1 + bias_error(codes, dynamics))
    step = PERIOD / oversample
    staircase = np.repeat(levels, oversample)

    states = np.array([steered(code) for code in codes])
    turned_on = np.sum(states & ~np.roll(states, 1, axis=0), axis=1)
    turned_off = np.sum(~states & np.roll(states, 1, axis=0), axis=1)
    kicks = np.zeros_like(staircase)
    kicks[::oversample] = (dynamics.kick_on * turned_on + dynamics.kick_off * turned_off) / step

    frequency = np.fft.fftfreq(staircase.size, step)
    pole = np.exp(-2j * np.pi * frequency * dynamics.delay) / (1 + 2j * np.pi * frequency * dynamics.tau)
    return np.real(np.fft.ifft(np.fft.fft(staircase + kicks) * pole))


def sfdr(record, tone_bin=TONE_BIN, last_bin=RECORD // 2):
    """SFDR in dBc of a coherent periodic record, spurs up to last_bin (Nyquist)."""
    spectrum = amplitudes(record)
    if not 0 < tone_bin < last_bin < spectrum.size:
        raise MeasurementError(f"tone bin {tone_bin} and last bin {last_bin} do not fit "
                               f"{spectrum.size} bins")
    band = spectrum[1:last_bin + 1]
    tone = band[tone_bin - 1]
    spur = float(np.max(np.delete(band, tone_bin - 1)))
    if tone <= 0:
        raise MeasurementError("no signal in the tone bin")
    return float(20 * np.log10(tone / spur)) if spur > 0 else float("inf")


def tone_sfdr(out, dynamics, tone_bin=TONE_BIN):
    return sfdr(waveform(tone_codes(tone_bin=tone_bin), out, dynamics), tone_bin)


# NOISE

def signal_to_noise(out, noise_rms):
    """Full-scale sine against the integrated output noise at mid-scale, in dB.
    The bias noise cancels in outp - outn only at mid-scale, so this overstates it."""
    if not noise_rms > 0:
        raise MeasurementError(f"output noise {noise_rms:.4g} V is not positive")
    amplitude = (out[FULL_CODE] - out[0]) / 2
    return float(20 * np.log10(amplitude / np.sqrt(2) / noise_rms))
