import csv
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import FULL_CODE, MeasurementError
from .model import CELLS, Dynamics
from .post import Transient

TABLE = Path(__file__).resolve().parent / "dynamics.csv"
COLUMNS = ("corner", "delay_ns", "kick_on_pvs", "kick_off_pvs", "memory_ppm", "memory_tau_ns")


def read_table(path=TABLE):
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    rows = list(csv.DictReader(lines))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise MeasurementError(f"{path}: expected columns {', '.join(COLUMNS)}")
    table = {}
    for row in rows:
        try:
            table[row["corner"]] = {name: float(row[name]) for name in COLUMNS[1:]}
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: unreadable row {row}") from None
    return table


def for_corner(corner, tau, path=TABLE):
    """Dynamic terms of a corner: the measured ones from the table, the time
    constant from this run's block simulation."""
    table = read_table(path)
    if corner not in table:
        raise MeasurementError(f"{path}: no row for corner {corner}")
    row = table[corner]
    # The table gives the 50% crossing, which a delayed pole reaches tau ln 2 after its delay
    delay = max(row["delay_ns"] * 1e-9 - tau * np.log(2), 0.0)
    return Dynamics(delay=delay, tau=tau,
                    kick_on=row["kick_on_pvs"] * 1e-12, kick_off=row["kick_off_pvs"] * 1e-12,
                    memory=row["memory_ppm"] * 1e-6, memory_tau=row["memory_tau_ns"] * 1e-9)


# MEASUREMENT OF A FULL-SCALE STEP

def wrong_way_area(run, period, start, sign):
    """Area of outp - outn beyond its level before the step, against the step's sign."""
    times, values = measure.segment(run.time, run.out, period.update, period.end)
    against = np.clip(sign * (start - values), 0, None)
    return float(np.sum((against[1:] + against[:-1]) / 2 * np.diff(times)))


def step_terms(path):
    """Delay to the 50% crossing, wrong-way areas and bias memory of a 0 to 255
    step that is held for many periods and then falls back to 0."""
    run = Transient(path)
    index = run.transition(0, FULL_CODE)
    zero, full = run.settled[index - 1], run.settled[index]
    measure.check_polarity(zero, full)
    step = run.periods[index]

    rising, _ = measure.crossings(run.time, run.out, (zero + full) / 2)
    after = rising[rising > step.update]
    if after.size == 0:
        raise MeasurementError(f"{path}: the output never crosses half the step")
    delay = float(after[0] - step.update)

    area = wrong_way_area(run, step, zero, 1)

    # The gain error decays towards the mirror of code 0, the level without memory
    held = [k for k in range(index, len(run.periods)) if run.codes[k] == FULL_CODE]
    held = held[:next((n for n, k in enumerate(held) if k != index + n), len(held))]
    if len(held) < 10:
        raise MeasurementError(f"{path}: {len(held)} periods of code 255 after the step, need 10")
    ends = np.array([run.periods[k].window[1] for k in held]) - step.update
    error = run.settled[held] / -zero - 1
    if np.any(np.sign(error) != np.sign(error[0])) or error[0] == 0:
        raise MeasurementError(f"{path}: the gain error after the step changes sign")
    slope = np.polyfit(ends, np.log(np.abs(error)), 1)[0]
    if not slope < 0:
        raise MeasurementError(f"{path}: the gain error after the step does not decay")

    down = run.transition(FULL_CODE, 0)
    if down != held[-1] + 1:
        raise MeasurementError(f"{path}: the step back to code 0 does not follow the held code 255")
    area_off = wrong_way_area(run, run.periods[down], run.settled[down - 1], -1)
    return {"delay": delay, "kick_on": -area / CELLS, "kick_off": area_off / CELLS,
            "memory": float(error[0]), "memory_tau": float(-1 / slope)}


def corner_of(path):
    for part in Path(path).parts[::-1]:
        if part in ("tt", "slow_cold", "fast_hot"):
            return part
    raise MeasurementError(f"{path}: no corner folder in the path")


def write_table(out, records, source):
    lines = [f"# Written by python3 -m boxsteer.dynamics from {source}.",
             ",".join(COLUMNS)]
    for path in records:
        terms = step_terms(path)
        lines.append(",".join([corner_of(path), f"{terms['delay'] * 1e9:.4f}",
                               f"{terms['kick_on'] * 1e12:.5g}", f"{terms['kick_off'] * 1e12:.5g}",
                               f"{terms['memory'] * 1e6:.1f}", f"{terms['memory_tau'] * 1e9:.1f}"]))
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m boxsteer.dynamics OUT.csv SOURCE RECORD...", file=sys.stderr)
        return 2
    try:
        write_table(argv[0], argv[2:], argv[1])
        read_table(argv[0])
    except ValueError as error:
        print(f"boxsteer.dynamics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
