"""Simulator settings study: the whole-DAC benches of signoff/boxsteer.toml rerun with other
tolerances, time steps and row extractions, each run once on one ngspice thread.

    python3 benches/study.py [-j N] [SETTING ...]

Writes build/study/SETTING/config.toml with its decks, runs every listed bench and corner, and
prints each figure with its wall time. Not a sign-off: the configurations are scratch copies.
"""
import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study"
BENCHES = ("settling", "glitch", "function", "ramp", "sine", "power")
OPTION = re.compile(r"^option gminsteps=0 klu method=trap( reltol=\S+)?$", re.M)
ROW_RC = ('parasitics = "rc"\nextracted = "build/reduced/cell_row.spice"'
          '  # make spice, boxsteer/reduce.py\n')

# SETTINGS
# name: row extraction, reltol of the glitch deck, reltol of the others, time step
SETTINGS = {
    "reference": ("c", "1e-6", "1e-5", "1n"),
    "signed": ("c", "1e-5", "1e-4", "1n"),
    "loose": ("c", "1e-4", "3e-4", "1n"),
    "loose_step": ("c", "1e-4", "3e-4", "2n"),
    "step": ("c", "1e-5", "1e-4", "2n"),
    "row_rc": ("rc", "1e-5", "1e-4", "1n"),
    "row_rc_loose": ("rc", "1e-5", "3e-4", "1n"),
    "row_rc_1e3": ("rc", "1e-5", "1e-3", "1n"),
    "row_rc_3e3": ("rc", "1e-5", "3e-3", "1n"),
}

# RUNS
# setting: (bench, corner, ramp segment or None)
RUNS = {
    "reference": [("settling", "slow_cold", None), ("settling", "tt", None),
                  ("glitch", "slow_cold", None), ("glitch", "tt", None),
                  ("function", "slow_cold", None), ("function", "tt", None),
                  ("ramp", "tt", 3)],
    "signed": [("settling", "slow_cold", None), ("settling", "tt", None),
               ("glitch", "slow_cold", None), ("glitch", "tt", None),
               ("function", "slow_cold", None), ("function", "tt", None), ("ramp", "tt", 3)],
    "loose": [("settling", "slow_cold", None), ("settling", "tt", None),
              ("glitch", "slow_cold", None), ("glitch", "tt", None),
              ("function", "slow_cold", None), ("function", "tt", None), ("ramp", "tt", 3)],
    "loose_step": [("function", "slow_cold", None), ("function", "tt", None), ("ramp", "tt", 3)],
    "step": [("settling", "slow_cold", None), ("settling", "tt", None)],
    "row_rc": [("settling", "slow_cold", None), ("glitch", "slow_cold", None),
               ("function", "slow_cold", None), ("function", "fast_hot", None)],
    "row_rc_loose": [("function", "slow_cold", None), ("function", "fast_hot", None),
                     ("ramp", "tt", 3), ("sine", "tt", None), ("power", "tt", None)],
    "row_rc_1e3": [("function", "slow_cold", None), ("function", "tt", None),
                   ("function", "fast_hot", None), ("ramp", "tt", 3), ("sine", "tt", None),
                   ("power", "tt", None)],
    "row_rc_3e3": [("function", "slow_cold", None), ("ramp", "tt", 3)],
}


def write_setting(name):
    row, glitch_reltol, reltol, step = SETTINGS[name]
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    config = (ROOT / "signoff" / "boxsteer.toml").read_text()
    if ROW_RC not in config:
        raise SystemExit("study: signoff/boxsteer.toml has no rc row entry to change")
    if row == "c":
        config = config.replace(ROW_RC, 'parasitics = "c"\n')
    if name == "reference":
        config, raised = re.subn(r'(deck = "benches/ramp\.sp"\nminutes = )\d+', r"\g<1>120", config)
        if raised != 1:
            raise SystemExit("study: signoff/boxsteer.toml has no ramp time-out to raise")
    for bench in BENCHES:
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        tolerance = glitch_reltol if bench == "glitch" else reltol
        deck, options = OPTION.subn(f"option gminsteps=0 klu method=trap reltol={tolerance}", deck)
        deck, steps = re.subn(r"^tran 1n ", f"tran {step} ", deck, flags=re.M)
        if options != 1 or steps != 1:
            raise SystemExit(f"study: benches/{bench}.sp has no single option and tran line")
        (folder / f"{bench}.sp").write_text(deck)
        config = config.replace(f'deck = "benches/{bench}.sp"',
                                f'deck = "build/study/{name}/{bench}.sp"')
    (folder / "config.toml").write_text(config)
    return folder


def run(name, bench, corner, segment):
    label = f"{bench}_{corner}" + (f"_segment{segment}" if segment else "")
    out = OUT / name / "runs" / label
    command = ["signoff", "sim", str(OUT / name / "config.toml"), bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    if segment:
        command += ["--at", f"segment={segment}"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (OUT / name / "runs" / f"{label}.log").write_text(result.stdout + result.stderr)
    rows = re.findall(rf"^row {bench}, \w+: (\S+ \S+)", result.stdout, re.M)
    figure = rows[0] if result.returncode == 0 and len(rows) == 1 else "FAILED"
    return name, label, figure, seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=6)
    parser.add_argument("settings", nargs="*", default=list(SETTINGS))
    args = parser.parse_args()
    jobs = []
    for name in args.settings:
        if name not in SETTINGS:
            raise SystemExit(f"study: unknown setting {name}")
        write_setting(name)
        (OUT / name / "runs").mkdir(exist_ok=True)
        jobs += [(name, *entry) for entry in RUNS[name]]
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    lines = ["setting,run,figure,seconds"]
    lines += [f"{name},{label},{figure},{seconds:.0f}" for name, label, figure, seconds in results]
    (OUT / "results.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if any(figure == "FAILED" for _, _, figure, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
