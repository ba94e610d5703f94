import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import FULL_CODE, MeasurementError
from .record import read_record, require

BITS = [f"v(d{bit})" for bit in range(8)]
RAMP_CODES = 64
SINE_LENGTH = 32
SINE_BIN = 3
CELLS = 65
INL_LIMIT = 1.0
DNL_LIMIT = 0.5
DNL_QUARTER = 0.25


def sine_codes():
    k = np.arange(SINE_LENGTH)
    return np.rint(127.5 + 127.5 * np.sin(2 * np.pi * SINE_BIN * k / SINE_LENGTH)).astype(int)


# RECORD ACCESS

class Transient:
    def __init__(self, path, extra=()):
        record = read_record(path)
        columns = require(record, ["time", "v(clk)", *BITS, "v(outp)", "v(outn)", *extra],
                          str(path))
        self.time, self.clk = columns[0], columns[1]
        self.bits = columns[2:10]
        self.out = columns[10] - columns[11]
        self.extra = dict(zip(extra, columns[12:]))
        self.periods = measure.decode_periods(self.time, self.clk, self.bits)
        self.codes = np.array([period.code for period in self.periods])
        self.settled = measure.settled_values(self.time, self.out, self.periods)

    def transition(self, before, after):
        for index in range(1, len(self.periods)):
            if self.codes[index - 1] == before and self.codes[index] == after:
                return index
        raise MeasurementError(f"no {before} -> {after} transition in the record")

    def check_direction(self):
        # Used where codes 0 and 255 are absent from the record
        if np.ptp(self.codes) == 0:
            raise MeasurementError("the code never changes")
        slope = np.polyfit(self.codes, self.settled, 1)[0]
        if slope <= 0:
            raise measure.PolarityError("outp - outn falls as the code rises "
                                        "(outp and outn swapped?)")


# A whole-DAC run whose operating point fell back to source stepping's failure or to
# ngspice's transient operating point leaves the cell latches undefined.
WHOLE_DAC = {"ramp", "function", "settling", "glitch", "sine", "power", "spread"}
FALLBACK = re.compile(r"source stepping failed|transient op", re.I)


def check_start(log):
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise MeasurementError(f"{log}: {error.strerror}") from None
    if not text.strip():
        raise MeasurementError(f"{log}: empty")
    found = [line.strip() for line in text.splitlines() if FALLBACK.search(line)]
    if found:
        raise MeasurementError(f"{log}: no converged operating point ({found[0]})")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


# FIGURES PER BENCH

def sweep_linearity(path):
    record = read_record(path)
    sweep, outp, outn = require(record, ["code", "v(outp)", "v(outn)"], str(path))
    codes = measure.integer_codes(sweep)
    if codes.size != FULL_CODE + 1 or np.any(np.sort(codes) != np.arange(FULL_CODE + 1)):
        raise MeasurementError(f"{path}: expected every code 0 to {FULL_CODE} once, "
                               f"found {codes.size} rows")
    return measure.inl_dnl(codes, outp - outn)


def linearity(path):
    result = sweep_linearity(path)
    inl, dnl = result.inl_max, result.dnl_max
    return {
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "in_limits": int(inl <= INL_LIMIT and dnl <= DNL_LIMIT),
        "dnl_quarter": int(dnl <= DNL_QUARTER),
        "monotonic": int(result.monotonic),
    }


def endpoint_figures(run):
    result = measure.inl_dnl(run.codes, run.settled)
    figures = {"inl_lsb": result.inl_max}
    if result.consecutive:
        figures["dnl_lsb"] = result.dnl_max
    figures["codes"] = int(result.codes.size)
    return figures, result


def ramp(path):
    run = Transient(path)
    figures, result = endpoint_figures(run)

    # A cut-off record loses the top of its segment, so ask for a full block
    present = set(result.codes.tolist())
    blocks = [start for start in range(0, FULL_CODE + 1, RAMP_CODES)
              if present.issuperset(range(start, start + RAMP_CODES))]
    segment = os.environ.get("SIGNOFF_SEGMENT")
    if segment:
        expected = (int(float(segment)) - 1) * RAMP_CODES
        if expected not in blocks:
            raise MeasurementError(f"{path}: codes {expected} to {expected + RAMP_CODES - 1} "
                                   f"of segment {segment} are not all present")
    elif not blocks:
        raise MeasurementError(f"{path}: no complete block of {RAMP_CODES} codes")
    return figures


def function(path):
    figures, _ = endpoint_figures(Transient(path))
    return figures


def settling(path):
    run = Transient(path)
    index = run.transition(0, FULL_CODE)
    zero, full = run.settled[index - 1], run.settled[index]
    measure.check_polarity(zero, full)
    lsb = (full - zero) / FULL_CODE

    period = run.periods[index]
    time = measure.settle_time(run.time, run.clk, run.out, lsb, after=period.capture)
    kick = measure.wrong_way(run.time, run.out, period, zero)
    return {"settle_ns": time * 1e9, "kick_mv": kick * 1e3}


def glitch(path):
    run = Transient(path, extra=["v(tail)"])
    run.check_direction()
    index = run.transition(127, 128)
    major = run.periods[index]
    reference = run.periods[run.transition(128, 129)]
    impulse = measure.glitch_impulse(run.time, run.out, major, reference)
    tail = measure.excursion(run.time, run.extra["v(tail)"], major)
    kick = measure.wrong_way(run.time, run.out, major, run.settled[index - 1])
    return {"impulse_pvs": impulse * 1e12, "tail_mv": tail * 1e3, "kick_mv": kick * 1e3}


def sine_run(path):
    run = Transient(path)
    run.check_direction()
    if len(run.periods) < SINE_LENGTH:
        raise MeasurementError(f"{path}: {len(run.periods)} settled periods, "
                               f"need {SINE_LENGTH}")

    # The last periods must hold one whole cycle of the tone, in any phase
    codes = run.codes[-SINE_LENGTH:]
    pattern = sine_codes()
    if not any(np.max(np.abs(np.roll(pattern, shift) - codes)) <= 1
               for shift in range(SINE_LENGTH)):
        raise MeasurementError(f"{path}: the last {SINE_LENGTH} codes are not the "
                               f"bin {SINE_BIN} tone")
    return run


def sine(path):
    run = sine_run(path)
    return {"sfdr_dbc": measure.sfdr(run.settled[-SINE_LENGTH:], tone_bin=SINE_BIN)}


def power(path):
    vdd = float(environment("SIGNOFF_VDD"))
    record = read_record(path)
    time, clk, current = require(record, ["time", "v(clk)", "i(vvdd)"], str(path))
    rising, _ = measure.kept_rising(time, clk)
    if rising.size < 2:
        raise MeasurementError(f"{path}: no whole clk period after the first "
                               f"{measure.SKIP_PERIODS}")
    return {"power_mw": measure.supply_power(time, current, vdd, rising[0], rising[-1]) * 1e3}


def gate_spread(path):
    vdd = float(environment("SIGNOFF_VDD"))
    names = [f"xdac.{gate}{cell}_edge" for cell in range(CELLS) for gate in ("gp", "gn")]
    record = read_record(path)
    columns = require(record, ["time", "v(clk)", *names], str(path))
    gates = dict(zip(names, columns[2:]))
    steps = measure.gate_steps(columns[0], columns[1], gates, vdd / 2)
    if len(steps) != 2:
        raise MeasurementError(f"{path}: {len(steps)} switching edges, expected the on and "
                               "the off step")

    figures = {}
    for label, (_, delays) in zip(("on", "off"), steps):
        for gate in ("gp", "gn"):
            share = {name: delay for name, delay in delays.items() if f".{gate}" in name}
            figures[f"{label}_{gate}_ps"] = measure.spread(share) * 1e12
    figures["spread_ps"] = max(figures.values())
    figures["delay_ps"] = max(max(delays.values()) for _, delays in steps) * 1e12
    return figures


BENCHES = {
    "linearity": linearity,
    "ramp": ramp,
    "function": function,
    "settling": settling,
    "glitch": glitch,
    "sine": sine,
    "power": power,
    "spread": gate_spread,
}


# COMMAND LINE

def figure_text(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return f"{name} = {value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m boxsteer.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2

    bench = argv[0]
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        if bench in WHOLE_DAC:
            check_start(folder / "run.log")
        figures = BENCHES[bench](folder / f"{bench}.dat")
        lines = [figure_text(name, value) for name, value in figures.items()]
    except ValueError as error:
        print(f"boxsteer.post {bench}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
