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

The unit array of sources, cascodes and switch pairs is drawn in Magic (`layout/array.tcl`),
clean in DRC and LVS, 429.6 um by 163.6 um (70,306 um2, `signoff run signoff/array.toml`).
Every row whose deck holds the array simulates the netlist that signoff extracts from that
layout, labelled *extracted array* below; the other blocks are schematics with estimated wire
loads. The full datasheet is `doc/datasheet.rst`. The figures below come from one whole
`.ci/run` on a clean clone of commit 018be92 (CI=true, empty HOME), except the linearity and
monotonic rows. That run swept linearity at two points per code, and one of its 120 runs
(fast_hot, seed 38) did not finish in 30 minutes, so the configuration ended SIGNOFF FAIL
(`doc/failures.rst`). The eight-point sweep is back, and the linearity figures are those of the
CI run of commit ad617e3 with the same deck and seeds, which the 119 finished runs of 018be92
repeat to three digits.

| Row | Specification | Figure | Corner | Source |
|---|---|---|---|---|
| full_scale | 0.969 to 1.071 mA | 1.0219 / 1.0227 / 1.0234 mA | slow_cold / tt / fast_hot | extracted array, schematic bias |
| linearity | INL 1.0 and DNL 0.5 LSB in 36 of 40 seeds at 1.08 V | 40 of 40 seeds at every corner; largest INL 0.127 / 0.113 / 0.099 LSB, DNL 0.048 / 0.042 / 0.036 LSB | slow_cold / tt / fast_hot | extracted array |
| monotonic | every seed | 120 of 120 | three corners at 1.08 V | extracted array |
| settling | 10 ns | 8.40 / 7.62 / 7.27 ns | slow_cold / tt / fast_hot | extracted array |
| kick (budget 20 mV) | | 4.7 / 2.5 / 1.2 mV | slow_cold / tt / fast_hot | extracted array |
| glitch (stretch) | 2 pV s | 0.147 / 0.202 / 0.220 pV s; tail excursion 23.4 / 18.9 / 19.6 mV | slow_cold / tt / fast_hot | extracted array |
| function | 0.5 LSB | 0.029 / 0.021 / 0.035 LSB | slow_cold / tt / fast_hot | extracted array |
| ramp | 0.5 LSB | 0.011 / 0.019 / 0.026 / 0.019 LSB in segments 1 to 4 | tt | extracted array |
| sine (stretch) | 45 dBc | 54.1 dBc | tt | extracted array |
| power | 3 mW | 1.497 mW | tt | extracted array |
| logic_bench, logic_reset | 0, 0 | 0, 0 | RTL | `make test` |
| sfdr | 45 dBc in every seed | 65.71 to 65.80 dBc over 120 seeds; model INL up to 0.140 LSB | three corners at 1.08 V | model |
| agreement | 0.15 LSB | largest 0.00016 / 0.00012 / 0.00043 LSB over 10 seeds | slow_cold / tt / fast_hot at 1.08 V | model against extracted array |
| flow_setup, flow_hold | 0 ns or more | 1.763 ns, 0.166 ns | slow and fast Liberty, 5% derate | routed logic |
| flow_violations | 0 | 0 | | routed logic |

That run's log names bias, clock_buffer, cell, sg13g2_buf_1 and sg13g2_buf_4 as "simulated
from the SPICE netlist, with no layout extracted", and not the array; every deck's cells.spice
holds the array from `build/signoff/boxsteer/netlists/array.spice`, headed "array, extracted by
Magic". No whole-DAC run log of that CI run shows a failed source stepping or ngspice's transient
operating point. The first drawn array ran vbp and vbc across the gate channels, and the gate
lines' unequal coupling onto them moved the settled codes by up to 1 LSB; the bias lines now stay
clear of every channel (`doc/failures.rst`). The extracted netlist also gives the whole Metal1
area of outp and outn as the junction of one device each, which made settling read about 1.7 ns
long at tt in a scratch comparison on the first drawn array (`doc/failures.rst`, pending row
extraction_junctions).

![Drawn unit array](doc/array.png)

Crossings of process, supply, temperature and passives are in `doc/crossings.rst`, the
switching order, its gradient figures and the vdd drop across the array in
`doc/error_budget.rst`.

### Bench run times

One ngspice thread per run, eight runs side by side, from the file times of each run folder of
the CI run of commit 018be92 (linearity from the CI run of commit ad617e3):

| Bench | Simulated | Runs | Wall time per run | Plan's allowance | Core-minutes |
|---|---|---|---|---|---|
| linearity | 256-code DC sweep, eight points per code, KLU | 120 | 83 to 145 s | 15 s | 204 |
| fullscale | 52-point DC sweep | 3 | 9 to 12 s | 10 s | 0.5 |
| settling | 182 ns, trapezoidal, KLU | 3 | 142 to 156 s | 90 s | 7.5 |
| glitch | 182 ns, trapezoidal, KLU, reltol 1e-5 | 3 | 251 to 275 s | 90 s | 13.3 |
| function | 362 ns, 15 periods of 14 codes | 3 | 303 to 341 s | 6 min | 16.3 |
| ramp | 1382 ns, one segment of 64 codes | 4 | 1224 to 1255 s | 13 min | 82.7 |
| sine | 702 ns | 1 | 678 s | 8 min | 11.3 |
| power | 702 ns | 1 | 659 s | 8 min | 11.0 |
| model | block DC, AC and .noise, then the model | 120 | 3 to 7 s | 10 s | 8.2 |
| agreement | cell, conductance, load and 256-code DC sweeps of the extracted array | 30 | 49 to 63 s | 40 s | 28.0 |
| flow | stock OpenROAD flow and report, 2 threads | 1 | 51 s | about 5 min | 1.7 |

Fullscale, function, model and flow stay within the plan's allowances; the other benches do
not. The whole `.ci/run` of commit 018be92 took 48 minutes on eight cores, over the 30-minute
aim. The ramp segments set the longest path, and linearity alone takes 204 core-minutes against
the plan's 15 s a run, because one DC point of the extracted array costs about 20 ms of Newton
iterations.

## Running it

Two commands do all the set-up on a machine of this project's kind (ngspice 45, xschem,
Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff` on the path):

```
make main    # typical ramp in four segments and the sine, plot in doc/main.png
make test    # measurement tests, logic bench and reset bench
```

Longer runs are make targets whose results are committed:

| Target | Runs | Writes |
|---|---|---|
| `make flow-bench` | the stock OpenROAD flow on the register and decoder, about a minute | slack and violations |
| `make dynamics` | the 60-period full-scale step on the extracted array at three corners, about 15 minutes | `boxsteer/dynamics.csv` |
| `make model-budget` | the model's block simulations at fast_hot, 1.08 V, seed 1, against the block budgets | pass or the missed budget |
| `make datasheet RUN=folder` | reads a `signoff run` folder | the plots and electrical table of `doc/datasheet.rst` |
| `make blocks` | block benches at one corner (`mk/blocks.mk`) | results on the terminal |

`signoff` is the project's sign-off tool and a tool the project needs. `signoff run
signoff/boxsteer.toml` runs every bench at its corners and mismatch samples, the planted faults
and the pending list; `signoff run signoff/array.toml` judges the drawn array alone (DRC, LVS,
extraction, full scale). Only a run whose last line is SIGNOFF PASS is signed off. While rows
stand in `signoff/pending`, the run ends with SIGNOFF OPEN.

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
| d setup before the rising edge of clk | 3.0 ns; the routed register needs 1.24 ns at the slow corner |
| d hold after the rising edge of clk | 0 ns or less; the routed register needs -0.25 ns at the fast corner |
| rst_n release before the rising edge of clk | 3.0 ns; the routed register needs 0.91 ns |

The register's clock passes through the clock buffer, whose clkr output follows the pin by
89 to 170 ps over the corners (`benches/blocks/clock_buffer.sp`). The flow's SDC
(`flow/boxsteer_logic.sdc`) adds that delay to the input constraints of d and rst_n, and the
flow's hold repair delays d until hold at the pins is met. The figures come from the routed
register and decoder of the flow run of 2026-12-23 21:29 UTC on commit cb1d630 with `flow/`
uncommitted (`make flow-bench`, slow and fast Liberty corners, 5% derate, OpenRCX extraction).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, unit, switch_pair, cell, clock_buffer |
| `layout/` | Magic script of the drawn array, switching order table, render and vdd-drop scripts |
| `spice/` | array, load, logic netlist and top; array.spice and top.spice are written by their generators |
| `rtl/` | input register, thermometer decoder and the d_cosim wrapper |
| `benches/` | sign-off decks, the whole-DAC harness, block benches, logic and reset benches |
| `boxsteer/` | measurements behind the post steps, the model and its benches, the plots |
| `flow/` | OpenROAD flow of the register and decoder: configuration, SDC, report |
| `tests/` | measurement tests and planted faults |
| `signoff/` | configuration, locked limits copy and pending list |
| `doc/` | error budget, design review and design failures |
