import re
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasurementError
from .model import CELLS, UNITS, Side, load_curve, steered
from .post import environment
from .record import read_record, require

ROOT = Path(__file__).resolve().parent.parent
HOLD = 0.128  # V, about mid-scale on either side
SWEEP = (0.0, 0.1, 0.2, 0.3)  # V, hold points for conductances and loads
PROBE_OFFSET = 0.3  # V, the lone unit's drain above the hold, so 0.3 to 0.6 V like a tail
NOISE_START = 1e3
NOISE_STOP = 25e6  # Nyquist at 50 MS/s

# Newton guesses by process, from the first runs at each corner: vdd - vbp, vdd - vbc,
# and the tails with the outputs held at 0 V
GUESSES = {"ss": (0.61, 0.84, 0.56), "tt": (0.56, 0.82, 0.46), "ff": (0.47, 0.77, 0.32)}


# EXTRACTED OUTPUT WIRING

def output_wiring(netlist, cell="array"):
    """Capacitance of outp and outn to every other net, and between them, read
    from the extracted cell in the netlist."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"{netlist}: no subcircuit {cell}")
    body = match.group(0)
    grounded = {"outp": 0.0, "outn": 0.0}
    between = 0.0
    count = 0
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasurementError(f"{netlist}: unreadable capacitor line {line!r}")
        first, second = fields[1].lower(), fields[2].lower()
        try:
            value = float(fields[3])
        except ValueError:
            raise MeasurementError(f"{netlist}: capacitor value in {line!r}") from None
        count += 1
        if {first, second} == {"outp", "outn"}:
            between += value
        else:
            for net in grounded:
                if net in (first, second):
                    grounded[net] += value
    if count == 0:
        raise MeasurementError(f"{netlist}: {cell} holds no capacitor, so it is not an extraction")
    return grounded["outp"], grounded["outn"], between


# BLOCK DECK

def gate_lines(on, vdd):
    lines = []
    for k in range(CELLS):
        lines.append(f"alter vgp{k} {0.0 if on[k] else vdd}")
        lines.append(f"alter vgn{k} {vdd if on[k] else 0.0}")
    return lines


def block_deck(header, netlist, vdd, wiring, process="tt"):
    cap_p, cap_n, cap_between = wiring
    all_p = np.ones(CELLS, dtype=bool)
    mid = steered(128)
    if process not in GUESSES:
        raise MeasurementError(f"no start guesses for process {process}")
    below_vbp, below_vbc, tail = GUESSES[process]
    lines = [
        "model blocks: bias, units and switch pairs with each cell on its own ammeters",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/load.spice",
        "",
        "* SUPPLY AND REFERENCE",
        "vdd vdd 0 {vdd}",
        "iref iref 0 10u",
        "rref iref 0 20meg",
        "cref iref 0 1p",
        "xbias vdd 0 iref vbp vbc bias",
        "",
        "* CELLS",
    ]
    for k in range(CELLS):
        for unit in range(UNITS[k]):
            lines.append(f"xunit{k}_{unit} vdd vbp vbc tail{k} unit")
        lines += [
            f"xswitch{k} vdd tail{k} gp{k} gn{k} p{k} n{k} switch_pair",
            f"vp{k} p{k} outp 0",
            f"vn{k} n{k} outn 0",
            f"vgp{k} gp{k} 0 0",
            f"vgn{k} gn{k} 0 {vdd}",
        ]
    lines += [
        "xdummy vdd vbp vbc vdd unit",
        "",
        "* LONE UNIT",
        "* Its drain follows the outp hold, so one sweep gives its output resistance too.",
        "xprobe vdd vbp vbc probe unit",
        f"vprobe probe follow {PROBE_OFFSET}",
        "efollow follow 0 holdp 0 1",
        "",
        "* START",
        "* Newton from these guesses avoids gmin stepping on every analysis.",
        f".nodeset v(vbp)={vdd - below_vbp:.3f} v(vbc)={vdd - below_vbc:.3f}",
        *(f".nodeset v(tail{k})={tail:.3f}" for k in range(CELLS)),
        "",
        "* OUTPUTS",
        "* Wiring capacitance of the extracted array, lumped at each output",
        "xloadp loadp 0 load",
        "vloadp outp loadp 0",
        "xloadn loadn 0 load",
        "vloadn outn loadn 0",
        "xnextp outp 0 next_stage",
        "xnextn outn 0 next_stage",
        f"cwirep outp 0 {cap_p:.6e}",
        f"cwiren outn 0 {cap_n:.6e}",
        f"cwirepn outp outn {max(cap_between, 1e-18):.6e}",
        "iprobe outn outp dc 0 ac 1",
        "",
        "* HOLDS",
        "* Ideal sources hold the outputs while currents are read, and are opened",
        "* for the small-signal runs.",
        f"vholdp holdp 0 {HOLD}",
        "rholdp holdp outp 1m",
        f"vholdn holdn 0 {HOLD}",
        "rholdn holdn outn 1m",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* EVERY CELL ON OUTP",
        *gate_lines(all_p, vdd),
        f"dc vholdp {SWEEP[0]} {SWEEP[-1]} {SWEEP[1] - SWEEP[0]}",
        "wrdata side_p.dat " + " ".join(f"i(vp{k})" for k in range(CELLS)) + " i(vloadp) i(vprobe)",
        "",
        "* EVERY CELL ON OUTN",
        *gate_lines(~all_p, vdd),
        f"dc vholdn {SWEEP[0]} {SWEEP[-1]} {SWEEP[1] - SWEEP[0]}",
        "wrdata side_n.dat " + " ".join(f"i(vn{k})" for k in range(CELLS)) + " i(vloadn)",
        "",
        "* MID-SCALE, OUTPUTS FREE",
        *gate_lines(mid, vdd),
        "alter rholdp 1e12",
        "alter rholdn 1e12",
        "ac dec 20 1meg 10g",
        "let impedance = mag(v(outp) - v(outn))",
        "wrdata impedance.dat impedance",
        f"noise v(outp,outn) iprobe dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "let noise_total = onoise_total",
        "wrdata noise.dat noise_total",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"



# RUN

def spiceinit(folder):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise MeasurementError(f"no compiled models in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def leaf_cells(netlist, folder, drop=("array",)):
    """Copy of the netlist without the cells in drop, which the deck does not use."""
    text = Path(netlist).read_text()
    kept = [match.group(0) for match in
            re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.M | re.S | re.I)
            if match.group(1).lower() not in drop]
    if not kept:
        raise MeasurementError(f"{netlist}: no subcircuit left")
    path = Path(folder) / "leaf_cells.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def run_deck(deck, folder, name, timeout=600):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasurementError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}.sp ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines()
                if re.search(r"\berror\b|failed|too small|Transient op", line, re.I)]
    if result.returncode != 0 or failures:
        raise MeasurementError(f"{name}.sp: ngspice exit {result.returncode}; "
                               + "; ".join(failures[:3]))
    return log


# RESULTS

def side_from_record(path, prefix, load):
    """Side of the model from a hold sweep with every cell on that side."""
    record = read_record(path)
    names = ["v-sweep", *(f"i(v{prefix}{k})" for k in range(CELLS)), f"i({load})"]
    volts, *columns = require(record, names, str(path))
    if volts.size != len(SWEEP) or np.max(np.abs(volts - np.array(SWEEP))) > 1e-9:
        raise MeasurementError(f"{path}: hold points {volts} are not {SWEEP}")
    cells = np.array(columns[:-1])
    slope = np.polyfit(volts, cells.T, 1)[0]
    at_hold = np.array([np.interp(HOLD, volts, row) for row in cells])
    return Side(at_hold, -slope, HOLD, load_curve(volts, columns[-1]))


def unit_resistance(path):
    """Output resistance of the lone unit from the top points of its drain sweep."""
    record = read_record(path)
    volts, current = require(record, ["v-sweep", "i(vprobe)"], str(path))
    if volts.size != len(SWEEP):
        raise MeasurementError(f"{path}: {volts.size} hold points, expected {len(SWEEP)}")
    slope = np.polyfit(volts[1:], current[1:], 1)[0]
    if not slope < 0:
        raise MeasurementError(f"{path}: unit current does not fall as its drain rises")
    return float(-1 / slope)


def time_constant(path):
    """Output time constant from the -3 dB point of the differential impedance."""
    record = read_record(path)
    frequency, impedance = require(record, ["frequency", "impedance"], str(path))
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency axis is not rising")
    corner = impedance[0] / np.sqrt(2)
    below = np.nonzero(impedance < corner)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError(f"{path}: no -3 dB point in {frequency[0]:.3g} to "
                               f"{frequency[-1]:.3g} Hz")
    index = below[0]
    logs = np.log(frequency[index - 1:index + 1])
    at = np.exp(np.interp(corner, impedance[index - 1:index + 1][::-1], logs[::-1]))
    return float(1 / (2 * np.pi * at))


def output_noise(path):
    record = read_record(path)
    (total,) = require(record, ["noise_total"], str(path))
    if total.size != 1 or not total[0] > 0:
        raise MeasurementError(f"{path}: integrated noise {total} is not one positive value")
    return float(total[0])
