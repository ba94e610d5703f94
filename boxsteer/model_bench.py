import sys
from pathlib import Path

import numpy as np

from . import blocks, dynamics, model
from .post import figure_text


# BUDGETS
UNIT_ROUT = 20e6  # ohm, at the worst corner
UNIT_SIGMA = 1.0  # percent
SFDR = 45.0  # dBc


def simulate(folder, vdd, process, wiring=True):
    """Block simulations of the corner and seed that signoff gives."""
    header = blocks.environment("SIGNOFF_HEADER")
    netlist = blocks.environment("SIGNOFF_NETLIST")
    wiring = blocks.output_wiring(netlist) if wiring else (0.0, 0.0, 0.0)
    leaves = blocks.leaf_cells(netlist, folder)
    blocks.spiceinit(folder)
    blocks.run_deck(blocks.block_deck(header, leaves, vdd, wiring, process), folder, "model_blocks")
    positive = blocks.side_from_record(folder / "side_p.dat", "p", "vloadp")
    negative = blocks.side_from_record(folder / "side_n.dat", "n", "vloadn")
    blocks_result = {
        "unit_rout": blocks.unit_resistance(folder / "side_p.dat"),
        "tau": blocks.time_constant(folder / "impedance.dat"),
        "noise": blocks.output_noise(folder / "noise.dat"),
    }
    return positive, negative, blocks_result


def figures(positive, negative, terms, noise, unit_rout):
    out = model.static_output(positive, negative)
    linearity = model.inl_dnl(np.arange(model.CODES), out)
    msb = positive.current[:model.MSB_CELLS]
    return {
        "sfdr_dbc": model.tone_sfdr(out, terms),
        "static_sfdr_dbc": model.tone_sfdr(out, model.STATIC_ONLY),
        "inl_lsb": linearity.inl_max,
        "dnl_lsb": linearity.dnl_max,
        "msb_sigma_pct": 100 * float(np.std(msb) / np.mean(msb)),
        "unit_rout_mohm": unit_rout * 1e-6,
        "cell_rout_mohm": float(np.min(model.UNITS / positive.conductance)) * 1e-6,
        "tau_ns": terms.tau * 1e9,
        "noise_uv": noise * 1e6,
        "snr_estimate_db": model.signal_to_noise(out, noise),
    }


def over_budget(values):
    misses = []
    if values["unit_rout_mohm"] < UNIT_ROUT * 1e-6:
        misses.append(f"unit Rout {values['unit_rout_mohm']:.3g} Mohm is below "
                      f"{UNIT_ROUT * 1e-6:g} Mohm")
    # A cell of four units averages four draws
    if 2 * values["msb_sigma_pct"] > UNIT_SIGMA:
        misses.append(f"unit sigma {2 * values['msb_sigma_pct']:.3g}% is above {UNIT_SIGMA:g}%")
    if values["sfdr_dbc"] < SFDR:
        misses.append(f"model SFDR {values['sfdr_dbc']:.3g} dBc is below {SFDR:g} dBc")
    return misses


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    budget = argv == ["--budget"]
    if argv and not budget:
        print("usage: python3 -m boxsteer.model_bench [--budget]", file=sys.stderr)
        return 2
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        vdd = float(blocks.environment("SIGNOFF_VDD"))
        corner = blocks.environment("SIGNOFF_CORNER")
        process = blocks.environment("SIGNOFF_PROCESS")
        # The budget check runs on the leaf schematics alone, without the extracted array
        positive, negative, result = simulate(folder, vdd, process, wiring=not budget)
        terms = dynamics.for_corner(corner, result["tau"])
        values = figures(positive, negative, terms, result["noise"], result["unit_rout"])
        lines = [figure_text(name, value) for name, value in values.items()]
    except ValueError as error:
        print(f"boxsteer.model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if budget:
        misses = over_budget(values)
        for miss in misses:
            print(f"budget: {miss}", file=sys.stderr)
        return 1 if misses else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
