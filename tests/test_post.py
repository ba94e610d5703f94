import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boxsteer import post
from boxsteer.record import format_record, write_record
from test_measure import (FIRST_RISE, LSB, PERIOD, STEP_DELAY, STEP_SETTLE, STEP_TAU,
                          clock, clocked_record, ideal_level, triangle)

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


CLEAN_LOG = """Circuit: * run at slow_cold, 1.08 v, -40 c
Note: Starting source stepping
Note: Source stepping completed
Initial Transient Solution
"""


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEGMENT", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    return tmp_path


def figures(bench, capsys):
    status = post.main([bench])
    out, err = capsys.readouterr()
    assert status == 0, err
    lines = out.splitlines()
    assert lines and all(FIGURE.match(line) for line in lines), out
    return {FIGURE.match(line)[1]: float(FIGURE.match(line)[2]) for line in lines}


def fails(bench, capsys, message=""):
    status = post.main([bench])
    out, err = capsys.readouterr()
    assert status != 0
    assert " = " not in out
    assert message in err
    return err


# LINEARITY

def sweep_columns(deviation):
    codes = np.arange(256)
    out = ideal_level(codes) + LSB * np.asarray(deviation, dtype=float)
    return {"code": codes, "v(outp)": 0.3 + out / 2, "v(outn)": 0.3 - out / 2}


def write_sweep(run_dir, deviation, order=None):
    columns = sweep_columns(deviation)
    if order is not None:
        columns = {name: values[order] for name, values in columns.items()}
    write_record(run_dir / "linearity.dat", columns)


def test_linearity_of_a_mid_scale_step(run_dir, capsys):
    write_sweep(run_dir, 0.6 * (np.arange(256) >= 128))
    result = figures("linearity", capsys)
    assert result == pytest.approx({"inl_lsb": 76.2 / 255.6, "dnl_lsb": 1.6 * 255 / 255.6 - 1,
                                    "in_limits": 0, "dnl_quarter": 0, "monotonic": 1},
                                   abs=1e-5)


def test_linearity_between_the_two_dnl_limits(run_dir, capsys):
    write_sweep(run_dir, 0.35 * (np.arange(256) >= 128))
    result = figures("linearity", capsys)
    assert result == pytest.approx({"inl_lsb": 0.35 * 127 / 255.35,
                                    "dnl_lsb": 1.35 * 255 / 255.35 - 1,
                                    "in_limits": 1, "dnl_quarter": 0, "monotonic": 1},
                                   abs=1e-5)


def test_linearity_of_a_bow_in_any_order(run_dir, capsys):
    codes = np.arange(256)
    bow = 0.8 * codes * (255 - codes) / 127.5**2
    expected = {"inl_lsb": 0.8 * 127 * 128 / 127.5**2, "dnl_lsb": 0.8 * 254 / 127.5**2,
                "in_limits": 1, "dnl_quarter": 1, "monotonic": 1}

    for order in (None, codes[::-1], np.random.default_rng(3).permutation(256)):
        write_sweep(run_dir, bow, order)
        assert figures("linearity", capsys) == pytest.approx(expected, abs=1e-5)


def test_linearity_flags_a_non_monotonic_code(run_dir, capsys):
    deviation = np.zeros(256)
    deviation[200] = -1.1
    write_sweep(run_dir, deviation)
    result = figures("linearity", capsys)
    assert result["monotonic"] == 0
    assert result["in_limits"] == 0
    assert result["dnl_lsb"] == pytest.approx(1.1, abs=1e-5)


def test_swapped_outputs_fail(run_dir, capsys):
    columns = sweep_columns(np.zeros(256))
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    write_record(run_dir / "linearity.dat", columns)
    fails("linearity", capsys, "swapped")


def test_missing_column_fails(run_dir, capsys):
    columns = sweep_columns(np.zeros(256))
    del columns["v(outn)"]
    write_record(run_dir / "linearity.dat", columns)
    fails("linearity", capsys, "v(outn)")


def test_empty_file_fails(run_dir, capsys):
    (run_dir / "linearity.dat").write_text("")
    fails("linearity", capsys, "empty")


def test_missing_file_fails(run_dir, capsys):
    fails("linearity", capsys, "linearity.dat")


def test_header_alone_fails(run_dir, capsys):
    text = format_record(sweep_columns(np.zeros(256)))
    (run_dir / "linearity.dat").write_text(text.splitlines()[0] + "\n")
    fails("linearity", capsys, "no data")


def test_short_sweep_fails(run_dir, capsys):
    lines = format_record(sweep_columns(np.zeros(256))).splitlines()
    (run_dir / "linearity.dat").write_text("\n".join(lines[:200]) + "\n")
    fails("linearity", capsys, "199 rows")


def test_line_cut_short_fails(run_dir, capsys):
    text = format_record(sweep_columns(np.zeros(256)))
    (run_dir / "linearity.dat").write_text(text[:-20])
    fails("linearity", capsys, "fields")


def test_garbled_number_fails(run_dir, capsys):
    text = format_record(sweep_columns(np.zeros(256)))
    text = text.replace("1.27000000e+02", "1.27O00000e+02", 1)
    (run_dir / "linearity.dat").write_text(text)
    fails("linearity", capsys, "not a number")


def test_unset_run_folder_fails(run_dir, capsys, monkeypatch):
    write_sweep(run_dir, np.zeros(256))
    monkeypatch.delenv("SIGNOFF_DIR")
    fails("linearity", capsys, "SIGNOFF_DIR")


# RAMP AND FUNCTION

def ramp_codes(segment):
    return [9, 9, 0, 255] + list(range(64 * (segment - 1), 64 * segment))


def write_ramp(run_dir, segment=2, bend=None, stop=None):
    codes = np.array(ramp_codes(segment))
    levels = ideal_level(codes)
    if bend:
        code, size = bend
        levels[codes == code] += size * LSB
    columns = clocked_record(codes, levels, dt=50e-12)
    if stop is not None:
        keep = columns["time"] <= stop
        columns = {name: values[keep] for name, values in columns.items()}
    write_record(run_dir / "ramp.dat", columns)


def test_ramp_segment(run_dir, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEGMENT", "2")
    write_ramp(run_dir, 2, bend=(127, -0.3))
    result = figures("ramp", capsys)
    assert result == pytest.approx({"inl_lsb": 0.3, "dnl_lsb": 0.3, "codes": 66}, abs=1e-4)


def test_ramp_first_segment_repeats_code_0(run_dir, capsys):
    write_ramp(run_dir, 1, bend=(1, 0.2))
    result = figures("ramp", capsys)
    assert result == pytest.approx({"inl_lsb": 0.2, "dnl_lsb": 0.2, "codes": 65}, abs=1e-4)


def test_ramp_of_another_segment_fails(run_dir, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEGMENT", "3")
    write_ramp(run_dir, 2)
    fails("ramp", capsys, "segment 3")


def test_cut_off_ramp_fails(run_dir, capsys):
    write_ramp(run_dir, 2, stop=40 * PERIOD)
    fails("ramp", capsys, "64 codes")


def test_reversed_transient_fails(run_dir, capsys):
    write_ramp(run_dir, 2)
    path = run_dir / "ramp.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    fails("ramp", capsys, "not increasing")


def test_function_without_consecutive_codes(run_dir, capsys):
    codes = np.array([0, 0, 0, 255, 15, 240, 17, 0, 255, 170, 85])
    levels = ideal_level(codes)
    levels[codes == 240] -= 0.45 * LSB
    write_record(run_dir / "function.dat", clocked_record(codes, levels, dt=50e-12))
    result = figures("function", capsys)
    assert result == pytest.approx({"inl_lsb": 0.45, "codes": 7}, abs=1e-4)


def test_function_with_swapped_outputs_fails(run_dir, capsys):
    columns = clocked_record([0, 0, 0, 255, 15, 240], dt=50e-12)
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    write_record(run_dir / "function.dat", columns)
    fails("function", capsys, "swapped")


# SETTLING, GLITCH, SINE, POWER

def test_settling_of_a_first_order_step(run_dir, capsys):
    codes = [0] * 5 + [255] * 3
    write_record(run_dir / "settling.dat",
                 clocked_record(codes, tau=STEP_TAU, delay=STEP_DELAY, dt=5e-12))
    result = figures("settling", capsys)
    assert result["settle_ns"] == pytest.approx(STEP_SETTLE * 1e9, abs=5e-3)
    assert result["kick_mv"] == 0.0


def update_edge(period):
    return FIRST_RISE + period * PERIOD + PERIOD / 2


@pytest.mark.parametrize("side, sign", [("v(outp)", -1), ("v(outn)", 1)])
def test_settling_kick_on_either_output(run_dir, capsys, side, sign):
    columns = clocked_record([0] * 5 + [255] * 3, tau=STEP_TAU, delay=STEP_DELAY, dt=5e-12)
    time = columns["time"]
    columns[side] = columns[side] + sign * triangle(time, update_edge(5) + 0.05e-9, 0.4e-9, 0.04)

    # A larger dip a period early, while the code is still 0, is not the step's
    columns["v(outp)"] = columns["v(outp)"] - triangle(time, update_edge(4) + 0.05e-9, 0.4e-9, 0.09)
    write_record(run_dir / "settling.dat", columns)
    assert figures("settling", capsys)["kick_mv"] == pytest.approx(40.0, rel=1e-3)


def test_settling_without_outn_fails(run_dir, capsys):
    columns = clocked_record([0] * 5 + [255] * 3, dt=50e-12)
    del columns["v(outn)"]
    write_record(run_dir / "settling.dat", columns)
    fails("settling", capsys, "v(outn)")


def test_garbled_settling_record_fails(run_dir, capsys):
    text = format_record(clocked_record([0] * 5 + [255] * 3, dt=50e-12))
    lines = text.splitlines()
    lines[400] = lines[400].replace("e-", "e+-", 1)
    (run_dir / "settling.dat").write_text("\n".join(lines) + "\n")
    fails("settling", capsys, "not a number")


def test_settling_without_the_step_fails(run_dir, capsys):
    write_record(run_dir / "settling.dat", clocked_record([0] * 6, dt=50e-12))
    fails("settling", capsys, "0 -> 255")


def test_glitch(run_dir, capsys):
    codes = [127] * 4 + [128, 129, 129]
    columns = clocked_record(codes, tau=0.3e-9, dt=5e-12)
    time = columns["time"]
    update = FIRST_RISE + 4 * PERIOD + PERIOD / 2
    spike = triangle(time, update + 0.1e-9, 0.6e-9, 10e-3)
    columns["v(outp)"] = columns["v(outp)"] + spike
    columns["v(tail)"] = 0.5 - triangle(time, update + 0.2e-9, 1e-9, 0.04)
    write_record(run_dir / "glitch.dat", columns)

    result = figures("glitch", capsys)
    assert result == pytest.approx({"impulse_pvs": 3.0, "tail_mv": 40.0, "kick_mv": 0.0},
                                   rel=1e-3)


@pytest.mark.parametrize("up_first", [True, False])
def test_glitch_kick_counts_only_the_wrong_way(run_dir, capsys, up_first):
    codes = [127] * 4 + [128, 129, 129]
    columns = clocked_record(codes, tau=0.3e-9, delay=1.2e-9, dt=5e-12)
    time = columns["time"]
    early, late = update_edge(4) + 0.05e-9, update_edge(4) + 0.55e-9
    up, down = (early, late) if up_first else (late, early)
    doublet = triangle(time, up, 0.5e-9, 6e-3) - triangle(time, down, 0.5e-9, 4e-3)

    # The 128 to 129 step carries a deeper dip that must not count
    doublet -= triangle(time, update_edge(5) + 0.05e-9, 0.5e-9, 9e-3)
    columns["v(outp)"] = columns["v(outp)"] + doublet
    columns["v(tail)"] = np.full_like(time, 0.5)
    write_record(run_dir / "glitch.dat", columns)
    assert figures("glitch", capsys)["kick_mv"] == pytest.approx(4.0, rel=1e-3)


def test_glitch_without_tail_fails(run_dir, capsys):
    write_record(run_dir / "glitch.dat", clocked_record([127] * 4 + [128, 129, 129]))
    fails("glitch", capsys, "v(tail)")


def sine_record(spur):
    k = np.arange(32)
    tone = 127.5 * np.sin(2 * np.pi * 3 * k / 32)
    codes = np.concatenate(([0, 0, 0, 255, 0], post.sine_codes()))
    levels = ideal_level(codes)
    levels[-32:] = LSB * (tone + spur * 127.5 * np.sin(2 * np.pi * 5 * k / 32))
    return clocked_record(codes, levels, dt=50e-12)


def test_sine(run_dir, capsys):
    write_record(run_dir / "sine.dat", sine_record(0.01))
    assert figures("sine", capsys)["sfdr_dbc"] == pytest.approx(40.0, abs=1e-3)


def test_sine_needs_the_whole_tone(run_dir, capsys):
    columns = sine_record(0.01)
    keep = columns["time"] <= 30 * PERIOD
    write_record(run_dir / "sine.dat", {name: values[keep] for name, values in columns.items()})
    fails("sine", capsys, "settled periods")


def power_record():
    time = np.arange(0.0, 10 * PERIOD + 3e-9, 10e-12)
    current = -(1.5e-3 + 3e-3 * np.sin(2 * np.pi * time / PERIOD))
    current[time < 2 * PERIOD] = -10e-3
    return {"time": time, "v(clk)": clock(time), "i(vvdd)": current}


def test_power(run_dir, capsys):
    write_record(run_dir / "power.dat", power_record())
    assert figures("power", capsys)["power_mw"] == pytest.approx(1.8, rel=1e-4)


def test_power_without_supply_voltage_fails(run_dir, capsys, monkeypatch):
    write_record(run_dir / "power.dat", power_record())
    monkeypatch.delenv("SIGNOFF_VDD")
    fails("power", capsys, "SIGNOFF_VDD")


# COMMAND LINE

def test_command_line(run_dir):
    write_sweep(run_dir, np.zeros(256))
    environment = {**os.environ, "SIGNOFF_DIR": str(run_dir)}
    command = [sys.executable, "-m", "boxsteer.post"]

    good = subprocess.run(command + ["linearity"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    name, value = FIGURE.match(good.stdout.splitlines()[0]).groups()
    assert name == "inl_lsb" and abs(float(value)) < 1e-6

    (run_dir / "linearity.dat").write_text("garbage\n")
    bad = subprocess.run(command + ["linearity"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout == "" and bad.stderr

    unknown = subprocess.run(command + ["nosuchbench"], cwd=ROOT, env=environment,
                             capture_output=True, text=True)
    assert unknown.returncode == 2


# START OF A WHOLE-DAC RUN

def write_step(run_dir):
    write_record(run_dir / "settling.dat",
                 clocked_record([0] * 5 + [255] * 3, tau=STEP_TAU, delay=STEP_DELAY, dt=5e-12))


FALLBACKS = ["Warning: source stepping failed\nNote: Transient op started\n",
             "Note: Transient op started\nNote: Transient op finished successfully\n"]


@pytest.mark.parametrize("tail", FALLBACKS)
def test_run_after_a_failed_start_fails(run_dir, capsys, tail):
    write_step(run_dir)
    figures("settling", capsys)
    (run_dir / "run.log").write_text(CLEAN_LOG + tail)
    fails("settling", capsys, "no converged operating point")


@pytest.mark.parametrize("content", [None, ""])
def test_missing_or_empty_run_log_fails(run_dir, capsys, content):
    write_step(run_dir)
    if content is None:
        (run_dir / "run.log").unlink()
    else:
        (run_dir / "run.log").write_text(content)
    fails("settling", capsys, "run.log")


def test_linearity_needs_no_run_log(run_dir, capsys):
    (run_dir / "run.log").unlink()
    write_sweep(run_dir, np.zeros(256))
    assert figures("linearity", capsys)["in_limits"] == 1


# SPREAD

def spread_columns(on, off, dt=5e-12):
    """Every gp falls and gn rises after the on edge, and back after the off edge, with the
    delays of cell k given by on(k, gate) and off(k, gate)."""
    from test_measure import clock, gate_wave
    on_edge = FIRST_RISE + 3 * PERIOD + PERIOD / 2
    off_edge = on_edge + 2 * PERIOD
    time = np.arange(0.0, off_edge + PERIOD / 2, dt)
    columns = {"time": time, "v(clk)": clock(time)}
    for k in range(post.CELLS):
        for gate in ("gp", "gn"):
            rising = gate == "gn"
            wave = gate_wave(time, [(on_edge + on(k, gate), rising), (off_edge + off(k, gate), not rising)])
            columns[f"v(xdac.{gate}{k}_edge)"] = wave
    return columns


def test_spread_of_a_slow_cell(run_dir, capsys):
    columns = spread_columns(lambda k, gate: 80e-12 + (12e-12 if k == 40 and gate == "gp" else 0),
                             lambda k, gate: 90e-12 + (7e-12 if k == 3 and gate == "gn" else 0))
    write_record(run_dir / "spread.dat", columns)
    result = figures("spread", capsys)
    assert result["on_gp_ps"] == pytest.approx(12, abs=0.5)
    assert result["on_gn_ps"] == pytest.approx(0, abs=0.5)
    assert result["off_gp_ps"] == pytest.approx(0, abs=0.5)
    assert result["off_gn_ps"] == pytest.approx(7, abs=0.5)
    assert result["spread_ps"] == pytest.approx(12, abs=0.5)


def test_spread_takes_the_worst_step_in_either_order(run_dir, capsys):
    columns = spread_columns(lambda k, gate: 80e-12 + (5e-12 if k == 0 else 0),
                             lambda k, gate: 80e-12 + (15e-12 if k == 64 else 0))
    write_record(run_dir / "spread.dat", columns)
    assert figures("spread", capsys)["spread_ps"] == pytest.approx(15, abs=0.5)
    columns = spread_columns(lambda k, gate: 80e-12 + (15e-12 if k == 64 else 0),
                             lambda k, gate: 80e-12 + (5e-12 if k == 0 else 0))
    write_record(run_dir / "spread.dat", columns)
    assert figures("spread", capsys)["spread_ps"] == pytest.approx(15, abs=0.5)


def test_spread_needs_both_steps_and_every_gate(run_dir, capsys):
    columns = spread_columns(lambda k, gate: 80e-12, lambda k, gate: 80e-12)
    del columns["v(xdac.gn17_edge)"]
    write_record(run_dir / "spread.dat", columns)
    fails("spread", capsys, "gn17_edge")

    columns = spread_columns(lambda k, gate: 80e-12, lambda k, gate: 80e-12)
    held = columns["time"] > FIRST_RISE + 5 * PERIOD
    for k in range(post.CELLS):
        for gate in ("gp", "gn"):
            name = f"v(xdac.{gate}{k}_edge)"
            columns[name] = np.where(held, columns[name][np.argmax(held)], columns[name])
    write_record(run_dir / "spread.dat", columns)
    fails("spread", capsys, "switching edges")

    (run_dir / "spread.dat").write_text("time v(clk)\n0 garbled\n")
    fails("spread", capsys)
