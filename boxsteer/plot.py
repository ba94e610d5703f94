import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from . import measure, post
from .measure import MeasurementError

SIZE = (8, 5)
DPI = 100
STATIC = {"linearity", "ramp", "function"}


def record_kind(path):
    kind = Path(path).stem
    if kind not in STATIC | {"sine"}:
        raise MeasurementError(f"{path}: cannot tell the record kind "
                               f"(expected {', '.join(sorted(STATIC))} or sine)")
    return kind


# STATIC LINEARITY

def static_curves(paths):
    curves = {}
    for path in paths:
        kind = record_kind(path)
        if kind == "linearity":
            result = post.sweep_linearity(path)
        else:
            run = post.Transient(path)
            result = measure.inl_dnl(run.codes, run.settled)
        codes, inl = curves.setdefault(kind, ([], []))
        codes.append(result.codes)
        inl.append(result.inl)

    # Segments of the ramp share codes 0 and 255, which sit on the line in each
    merged = {}
    for kind, (codes, inl) in curves.items():
        codes, inl = np.concatenate(codes), np.concatenate(inl)
        order = np.argsort(codes, kind="stable")
        merged[kind] = codes[order], inl[order]
    return merged


def draw_static(axes, curves):
    labels = {"linearity": "DC sweep", "ramp": "ramp", "function": "function"}
    for kind, (codes, inl) in curves.items():
        style = "-" if kind == "linearity" else "."
        axes.plot(codes, inl, style, markersize=3, linewidth=0.8, label=labels[kind])
    axes.axhline(0, color="0.6", linewidth=0.5)
    axes.set_xlim(0, measure.FULL_CODE)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.legend(loc="best", fontsize=8)
    axes.grid(alpha=0.3)


# SINE

def draw_sine(output_axes, spectrum_axes, path):
    run = post.sine_run(path)
    periods = run.periods[-post.SINE_LENGTH:]
    samples = run.settled[-post.SINE_LENGTH:]

    start, stop = periods[0].update, periods[-1].end
    shown = (run.time >= start) & (run.time <= stop)
    output_axes.plot((run.time[shown] - start) * 1e9, run.out[shown] * 1e3, linewidth=0.8)
    sample_times = [(np.mean(period.window) - start) * 1e9 for period in periods]
    output_axes.plot(sample_times, samples * 1e3, "o", markersize=3)
    output_axes.set_xlabel("time (ns)")
    output_axes.set_ylabel("outp - outn (mV)")
    output_axes.grid(alpha=0.3)

    spectrum = measure.amplitudes(samples)
    floor = spectrum[post.SINE_BIN] * 1e-6
    level = 20 * np.log10(np.maximum(spectrum, floor) / spectrum[post.SINE_BIN])
    bins = np.arange(1, spectrum.size)
    spectrum_axes.vlines(bins, -120, level[1:], linewidth=2)
    spectrum_axes.set_ylim(-120, 5)
    spectrum_axes.set_xlim(0, spectrum.size - 0.5)
    spectrum_axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    spectrum_axes.set_xlabel("bin")
    spectrum_axes.set_ylabel("level (dBc)")
    sfdr = measure.sfdr(samples, tone_bin=post.SINE_BIN)
    spectrum_axes.set_title(f"SFDR {sfdr:.1f} dBc", fontsize=9)
    spectrum_axes.grid(alpha=0.3)


# FIGURE

def draw(out, paths):
    kinds = [record_kind(path) for path in paths]
    sines = [path for path, kind in zip(paths, kinds) if kind == "sine"]
    static = [path for path, kind in zip(paths, kinds) if kind != "sine"]
    if len(sines) > 1:
        raise MeasurementError("give at most one sine record")

    figure = Figure(figsize=SIZE, dpi=DPI)
    if static and sines:
        grid = figure.add_gridspec(2, 2)
        draw_static(figure.add_subplot(grid[0, :]), static_curves(static))
        draw_sine(figure.add_subplot(grid[1, 0]), figure.add_subplot(grid[1, 1]), sines[0])
    elif static:
        draw_static(figure.add_subplot(1, 1, 1), static_curves(static))
    else:
        draw_sine(figure.add_subplot(1, 2, 1), figure.add_subplot(1, 2, 2), sines[0])
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m boxsteer.plot OUT.png RECORD...", file=sys.stderr)
        return 2
    try:
        draw(argv[0], argv[1:])
    except (ValueError, OSError) as error:
        print(f"boxsteer.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
