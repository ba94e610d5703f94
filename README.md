# boxsteer

boxsteer is an 8-bit segmented current-steering DAC, delivered as hard IP on IHP SG13G2 with
sg13_lv MOS. It updates at 50 MS/s from 1.08 to 1.32 V and -40 to 125 C, and serves as the
threshold and excitation-waveform DAC of an industrial sensor-interface and motor-drive chip.
Six unary MSBs drive 63 cells of four 4 uA units, and two binary LSBs drive cells of one and two
units, so 255 units steer 1.020 mA between two on-chip rppd loads of 250 ohm. The main figure
is untrimmed INL within 1 LSB under mismatch at 1.08 V over temperature.

Each switched cell holds its own row-column decode, a clocked differential latch, a set-reset
stage and a driver whose gate pair crosses low, so all 65 cells switch on the falling clock
edge with the same delay and the tails of the switch pairs barely move.

```
 d[7:0] --> input register --> row/column thermometer --> 65 decode-latch-driver --> switch pairs --> outp/outn
 (vddd)     (rising clk)       decoder, stdcell line      cells (vdd, falling clk)        |                ^
                               drivers (vddd)                                             |                |
 iref --> wide-swing cascode bias --> vbp, vbc --> 255 cascoded PMOS units --> tails       rppd 250 ohm + 2 pF
 clk  --> clock buffer --> cells (falling edge) and register (rising edge)
```

The register takes d on the rising edge of clk. The cells switch on the following falling edge,
the update edge, so the latency is half a period.

## Results

First cut, schematic with estimated wire loads; no layout is drawn yet. The last column names
the run that made each figure.

| Row | Specification | Figure | Corner | Source and run |
|---|---|---|---|---|
| full_scale | 0.969 to 1.071 mA | 1.0219 / 1.0227 / 1.0233 mA | slow_cold / tt / fast_hot | schematic, CI |
| linearity | INL 1.0 and DNL 0.5 LSB in 36 of 40 seeds at 1.08 V | 40 of 40 seeds at each corner; largest INL 0.141 / 0.126 / 0.111 LSB, DNL 0.053 / 0.046 / 0.039 LSB | slow_cold / tt / fast_hot | schematic, CI |
| monotonic | every code, 40 seeds | 120 of 120 runs | all three | schematic, CI |
| dnl_quarter (stretch) | DNL 0.25 LSB in 36 of 40 seeds | 40 of 40 seeds | all three | schematic, CI |
| settling | 10 ns | 5.92 / 4.97 / 4.45 ns | slow_cold / tt / fast_hot | schematic, CI |
| glitch (stretch, unmet) | 2 pV s | 3.99 / 4.01 / 4.01 pV s; tail excursion 35.0 / 36.3 / 64.1 mV | slow_cold / tt / fast_hot | schematic, CI |
| ramp | 0.5 LSB | 0.0030 / 0.0140 / 0.0010 / 0.0142 LSB | tt, segments 1 to 4 | schematic, CI |
| function | 0.5 LSB | 0.030 / 0.022 / 0.035 LSB over 21 distinct codes | slow_cold / tt / fast_hot | schematic, CI |
| sine (stretch) | 45 dBc | 54.1 dBc | tt | schematic, CI |
| power | 3 mW | 1.453 mW | tt | schematic, CI |
| logic_bench | 0 mismatches | 0 | RTL | CI (`make logic-bench`) |
| logic_reset | 0 unknown outputs | 0 | RTL | CI (`make reset-bench`) |
| sfdr, agreement | 45 dBc, 0.15 LSB | not built yet | | model pending |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | not built yet | | flow pending |

"CI" is the `signoff run signoff/boxsteer.toml` of `.ci/run` on a clean clone of main, which
took 37 minutes on eight cores and ended SIGNOFF OPEN (a second run, after the redundant stdcell include was dropped, took
44 minutes with the same figures). At slow_cold the whole-DAC benches start
from ngspice's transient fallback of the operating point, because source stepping fails there
(see `doc/failures.rst`).

![Typical ramp INL and sine](doc/main.png)

The ramp segments that follow code 255 (codes 64 and 192) start with a 0.014 LSB error that
decays over about ten periods, which we take to be the bias lines recovering from the
full-scale step.

### Bench run times

One ngspice thread per run, eight runs side by side on eight cores:

| Bench | Simulated | Wall time per run |
|---|---|---|
| linearity | 256-code DC sweep, eight points per code | about 45 s |
| fullscale | 52-point DC sweep | 6 s |
| settling | 182 ns | 165 s at tt |
| glitch | 182 ns | 181 s at tt |
| function | 542 ns | 643 s at tt, 1209 s at slow_cold, 542 s at fast_hot |
| ramp | 1382 ns | about 24 minutes per segment at tt |
| sine | 702 ns | about 13 minutes at tt |
| power | 702 ns | 856 s at tt |

These times come from `signoff sim` runs of single benches. The first whole-DAC bench that ran
was the settling bench, 165 s at tt. The ramp, function,
sine and power benches have their own `minutes` in `signoff/boxsteer.toml`.

## Running it

Two commands do all the set-up on a machine of this project's kind (ngspice 45, xschem,
Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff` on the path):

```
make main    # typical ramp in four segments and the sine, plot in doc/main.png
make test    # measurement tests, logic bench and reset bench
```

`signoff` is the project's sign-off tool and a tool the project needs. `signoff run
signoff/boxsteer.toml` runs every bench at its corners and mismatch samples, the planted faults
and the pending list. Only a run whose last line is SIGNOFF PASS is signed off. Until the
model, the flow and the drawn array exist, the run ends with SIGNOFF OPEN, and
`signoff/pending` lists what is open and why.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V for bias, array, cells and clock buffer |
| vddd | supply | 1.08 to 1.32 V for register, decoder and line drivers |
| vss | ground | common ground and load return |
| iref | input | 10 uA drawn out of the pin by the reference |
| clk | input | 50 MHz; the falling edge is the update edge |
| rst_n | input | register reset, active low |
| d[7:0] | input | input code, straight binary |
| outp, outn | output | differential voltage across the rppd loads, outp above outn for codes above mid-scale |

## Timing at the pins

| Parameter | Value |
|---|---|
| clk | 50 MHz, 50% duty |
| capture edge | rising edge of clk |
| update edge | falling edge of clk; every settling and glitch figure is timed from it |
| latency | half a period |
| d hold after the rising edge of clk | 0 ns or less |
| d setup before the rising edge of clk | set by the flow's timing of the register; the benches change d 9 ns ahead |

The register's clock passes through the clock buffer, whose clkr output follows the pin by
89 to 170 ps over the corners (`benches/blocks/clock_buffer.sp`). The hold of 0 ns or less at
the pins therefore needs the flow's SDC to add that delay to the input constraints of d, so
the flow delays d as needed. The flow is not built yet, and the rule stands in
`signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, unit, switch_pair, cell, clock_buffer |
| `spice/` | array, load, logic netlist and top; array.spice and top.spice are written by their generators |
| `rtl/` | input register, thermometer decoder and the d_cosim wrapper |
| `benches/` | sign-off decks, the whole-DAC harness, block benches, logic and reset benches |
| `boxsteer/` | measurements behind the post steps, and the plot |
| `tests/` | measurement tests and planted faults |
| `signoff/` | configuration, locked limits copy and pending list |
| `doc/` | error budget, design review and design failures |
