import csv
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from . import blocks, measure, model, post
from .dynamics import for_corner
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SIZE = (6.4, 3.6)
DPI = 100
CORNERS = ("slow_cold", "tt", "fast_hot")
DRAWN = "extracted array and bias"
WHOLE = "extracted array, bias, row and line drivers"
SOURCES = {
    "linearity": DRAWN, "monotonic": DRAWN, "dnl_quarter": DRAWN, "full_scale": DRAWN,
    "settling": WHOLE, "glitch": WHOLE, "power": WHOLE, "ramp": WHOLE, "function": WHOLE,
    "sine": WHOLE, "sfdr": "model", "agreement": f"model against {DRAWN}",
    "logic_bench": "RTL", "logic_reset": "RTL",
    "flow_setup": "routed logic", "flow_hold": "routed logic", "flow_violations": "routed logic",
}


# RUN FOLDERS

def run_folders(spec, bench):
    folders = sorted(path for path in (Path(spec) / bench).iterdir() if path.is_dir()) \
        if (Path(spec) / bench).is_dir() else []
    if not folders:
        raise MeasurementError(f"{spec}: no runs of bench {bench}")
    return folders


def corner_of(folder):
    name = Path(folder).name
    for corner in CORNERS:
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise MeasurementError(f"{folder}: no corner in the folder name")


def read_values(spec):
    path = Path(spec) / "values.csv"
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise MeasurementError(f"{path}: not a signoff values table")
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except ValueError:
            raise MeasurementError(f"{path}: value {row['value']!r} of {row['row']}") from None
        where = row["where"].split()
        corner = where[0] if where else ""
        values.setdefault(row["row"], []).append((corner, value, row["unit"]))
    return values


# ELECTRICAL TABLE

def limits(path):
    table = tomllib.loads(Path(path).read_text())
    return {spec["name"]: spec for spec in table.get("spec", [])}


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    return f"<= {spec['max']:g}"


def row_summary(entries):
    values = np.array([value for _, value, _ in entries])
    typical = [value for corner, value, _ in entries if corner == "tt"]
    typ = float(np.median(typical)) if typical else float("nan")
    return float(np.min(values)), typ, float(np.max(values))


def number(value):
    if not np.isfinite(value):
        return ""
    return f"{value:.4g}"


def electrical_table(values, specs, run):
    lines = [
        f".. Written by python3 -m boxsteer.datasheet from {run}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Source",
    ]
    for name, spec in specs.items():
        cells = [name + (" (stretch)" if spec.get("stretch") else ""), limit_text(spec)]
        if name in values:
            cells += [number(value) for value in row_summary(values[name])]
        else:
            cells += ["no value", "", ""]
        cells += [spec.get("unit", ""), SOURCES.get(name, "")]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


# PLOTS

def figure():
    return Figure(figsize=SIZE, dpi=DPI)


def linearity_results(spec, missing=()):
    """Every linearity run of the folder; a run named in missing may lack its record,
    and any other gap fails."""
    results = []
    for folder in run_folders(spec, "linearity"):
        if folder.name in missing and not (folder / "linearity.dat").exists():
            continue
        results.append((folder, post.sweep_linearity(folder / "linearity.dat")))
    return results


def linearity_text(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Seeds",
             "     - Within INL 1.0 and DNL 0.5 LSB", "     - Largest INL (LSB)",
             "     - Largest DNL (LSB)", "     - Monotonic"]
    for corner in CORNERS:
        chosen = [result for folder, result in results if corner_of(folder) == corner]
        if not chosen:
            raise MeasurementError(f"no linearity run at {corner}")
        within = sum(r.inl_max <= post.INL_LIMIT and r.dnl_max <= post.DNL_LIMIT for r in chosen)
        lines += [f"   * - {corner}", f"     - {len(chosen)}", f"     - {within}",
                  f"     - {max(r.inl_max for r in chosen):.3f}",
                  f"     - {max(r.dnl_max for r in chosen):.3f}",
                  f"     - {sum(r.monotonic for r in chosen)}"]
    return "\n".join(lines) + "\n"


def worst_linearity(results):
    worst = None
    for folder, result in results:
        if worst is None or result.inl_max > worst[1].inl_max:
            worst = (folder, result)
    return worst


def draw_linearity(out, results):
    folder, result = worst_linearity(results)
    plot = figure()
    inl, dnl = plot.add_subplot(2, 1, 1), plot.add_subplot(2, 1, 2)
    inl.plot(result.codes, result.inl, linewidth=0.8)
    inl.set_ylabel("INL (LSB)")
    inl.set_title(f"worst seed: {folder.name.replace('_', ' ')}, {DRAWN}", fontsize=9)
    dnl.plot(result.codes, result.dnl, linewidth=0.8)
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_xlabel("code")
    for axes in (inl, dnl):
        axes.set_xlim(0, measure.FULL_CODE)
        axes.grid(alpha=0.3)
    plot.tight_layout()
    plot.savefig(out, dpi=DPI)
    return folder.name, result.inl_max, result.dnl_max


def draw_transients(out, spec, bench, before, after, span):
    plot = figure()
    axes = plot.add_subplot(1, 1, 1)
    for folder in run_folders(spec, bench):
        extra = ["v(tail)"] if bench == "glitch" else []
        run = post.Transient(folder / f"{bench}.dat", extra)
        period = run.periods[run.transition(before, after)]
        shown = (run.time >= period.update - 1e-9) & (run.time <= period.update + span)
        axes.plot((run.time[shown] - period.update) * 1e9, run.out[shown] * 1e3, linewidth=0.8,
                  label=corner_of(folder).replace("_", " "))
    axes.set_xlabel("time from the update edge (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"code {before} to {after}, {WHOLE}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    plot.tight_layout()
    plot.savefig(out, dpi=DPI)


def model_run(folder):
    positive = blocks.side_from_record(folder / "side_p.dat", "p", "vloadp")
    negative = blocks.side_from_record(folder / "side_n.dat", "n", "vloadn")
    terms = for_corner(corner_of(folder), blocks.time_constant(folder / "impedance.dat"))
    return model.static_output(positive, negative), terms


def worst_model(spec):
    worst = None
    for folder in run_folders(spec, "model"):
        out, terms = model_run(folder)
        value = model.tone_sfdr(out, terms)
        if worst is None or value < worst[1]:
            worst = (folder, value, out, terms)
    return worst


def draw_spectrum(out, spec):
    folder, value, levels, terms = worst_model(spec)
    record = model.waveform(model.tone_codes(), levels, terms)
    spectrum = measure.amplitudes(record)[:model.RECORD // 2 + 1]
    level = 20 * np.log10(np.maximum(spectrum, spectrum[model.TONE_BIN] * 1e-7)
                          / spectrum[model.TONE_BIN])
    frequency = np.arange(spectrum.size) / (model.RECORD * model.PERIOD) * 1e-6

    tones = [tone for tone in range(3, model.RECORD // 2, 8) if np.gcd(tone, model.RECORD) == 1]
    sweep = [model.tone_sfdr(levels, terms, tone) for tone in tones]

    plot = figure()
    left, right = plot.add_subplot(1, 2, 1), plot.add_subplot(1, 2, 2)
    left.plot(frequency[1:], level[1:], linewidth=0.6)
    left.set_ylim(-140, 5)
    left.set_xlabel("frequency (MHz)")
    left.set_ylabel("level (dBc)")
    left.set_title(f"bin {model.TONE_BIN}: SFDR {value:.1f} dBc", fontsize=9)
    right.plot(np.array(tones) / (model.RECORD * model.PERIOD) * 1e-6, sweep, ".-",
               markersize=3, linewidth=0.6)
    right.axhline(45, color="0.5", linewidth=0.6)
    right.set_xlabel("tone (MHz)")
    right.set_ylabel("SFDR (dBc)")
    right.set_title(f"model, {folder.name.replace('_', ' ')}", fontsize=9)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    plot.tight_layout()
    plot.savefig(out, dpi=DPI)
    return folder.name, value


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m boxsteer.datasheet RUN_SPEC_FOLDER OUT_FOLDER RUN_NAME "
              "[MISSING_LINEARITY_RUN...]", file=sys.stderr)
        return 2
    spec, out, run, missing = Path(argv[0]), Path(argv[1]), argv[2], set(argv[3:])
    try:
        values = read_values(spec)
        table = electrical_table(values, limits(ROOT / "signoff" / "boxsteer.limits.toml"), run)
        results = linearity_results(spec, missing)
        table += "\n.. Linearity of every seed with a record\n\n" + linearity_text(results)
        worst = draw_linearity(out / "datasheet_linearity.png", results)
        draw_transients(out / "datasheet_step.png", spec, "settling", 0, measure.FULL_CODE, 12e-9)
        draw_transients(out / "datasheet_glitch.png", spec, "glitch", 127, 128, 8e-9)
        spectrum = draw_spectrum(out / "datasheet_spectrum.png", spec)
    except (ValueError, OSError) as error:
        print(f"boxsteer.datasheet: {error}", file=sys.stderr)
        return 1
    (out / "datasheet_table.rst").write_text(table)
    print(f"worst linearity seed {worst[0]}: INL {worst[1]:.3f} LSB, DNL {worst[2]:.3f} LSB")
    print(f"lowest model SFDR {spectrum[0]}: {spectrum[1]:.2f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
