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

The unit array of sources, cascodes and switch pairs, the bias and the cell row are drawn in
Magic (`layout/array.tcl`, `layout/bias.tcl`, and `layout/cell_row.tcl` with the cell of
`layout/cell.tcl` and the buffer of `layout/clock_buffer.tcl`), each clean in DRC and LVS:

| Block | Size | Area | Configuration |
|---|---|---|---|
| array | 429.6 um by 163.6 um | 70,306 um2 | `signoff/array.toml` |
| bias | 55.4 um by 43.8 um | 2,429.5 um2 | `signoff/bias.toml` |
| cell row | 403.6 um by 63.5 um | 25,629 um2 | `signoff/cell_row.toml` |

The bias builds its replica and the copy that feeds vbc from the unit's own 3 um by 3 um
fingers, interdigitated in one n-well (A B B A A B B A A B) with a shorted dummy at each end,
in the orientation of the array's sources. Its NMOS mirror is a common-centroid A B B A row.
vdd, vss, iref, vbp and vbc are labelled on metal at its east edge, which faces the array's bias
buses.

The cell row sits under the array in the array's own x. Each of the 65 cells (5.6 um by
25.5 um, one orientation) lies under the quad column whose gate channel carries its pair, in the
order of the channel's tracks, so every gp and gn leaves the row's top edge right under its
track. In the row each gate rises to its own Metal3 lane, 36 um long for every cell whatever its
distance to the track, between two vdd shields; gp rises on Metal2 and gn on Metal4. The
clock buffer takes the ninth slot of the fourth column, near the middle, and drives one 2 um
Metal3 clkc line both ways under the cells. Below it run the 16 decoder lines and a tied-high
and a tied-low line, and each cell taps its three lines by vias chosen from the switching-order
table. TopMetal1 straps over the Metal1 rails carry vdd and vss, with a stack in every cell.
No bias line enters the row.

Every row whose deck holds the array or the bias simulates the netlists that signoff extracts
from those layouts, labelled *extracted array and bias* below. The cells and the clock buffer
were schematics with estimated wire loads in that run; the section Cell row below gives the figures with the row extracted (CI run of commit b7ae09f). The full datasheet is
`doc/datasheet.rst`. The figures below come from one whole `.ci/run` on a clean clone of commit
c5352e1 (CI=true, empty HOME), which took 31 minutes (1858 s) and ended SIGNOFF PASS for
all three configurations. That clone had no `../shared` beside it, so its lock checks had
nothing to compare; `signoff lock` in the work tree passed.

| Row | Specification | Figure | Corner | Source |
|---|---|---|---|---|
| full_scale | 0.969 to 1.071 mA | 1.0219 / 1.0227 / 1.0234 mA | slow_cold / tt / fast_hot | extracted array and bias |
| full_scale in `array.toml` and `bias.toml` | 0.969 to 1.071 mA | 1.0219 / 1.0227 / 1.0234 mA in each | slow_cold / tt / fast_hot | extracted array and bias |
| linearity | INL 1.0 and DNL 0.5 LSB in 36 of 40 seeds at 1.08 V | 40 of 40 seeds at every corner; largest INL 0.142 / 0.124 / 0.106 LSB, DNL 0.049 / 0.043 / 0.037 LSB | slow_cold / tt / fast_hot | extracted array and bias, DC bench |
| monotonic | every seed | 120 of 120 | three corners at 1.08 V | extracted array and bias, DC bench |
| dnl_quarter (stretch) | DNL 0.25 LSB in 36 of 40 seeds | 40 of 40 at every corner | three corners at 1.08 V | extracted array and bias, DC bench |
| settling | 10 ns | 8.40 / 7.62 / 7.27 ns | slow_cold / tt / fast_hot | extracted array and bias |
| settling, junction stand-in | | 6.95 ns (`make junctions` on 2026-12-24 at commit 8d19142, each output finger's own junction share) | slow_cold | extracted array and bias |
| kick (budget 20 mV) | | 4.7 / 2.5 / 1.2 mV | slow_cold / tt / fast_hot | extracted array and bias |
| glitch (stretch) | 2 pV s | 0.148 / 0.202 / 0.220 pV s; tail excursion 23.4 / 18.9 / 19.6 mV | slow_cold / tt / fast_hot | extracted array and bias |
| function | 0.5 LSB | 0.029 / 0.021 / 0.035 LSB | slow_cold / tt / fast_hot | extracted array and bias |
| ramp | 0.5 LSB | 0.011 / 0.019 / 0.026 / 0.018 LSB in segments 1 to 4 | tt | extracted array and bias |
| sine (stretch) | 45 dBc | 54.1 dBc | tt | extracted array and bias |
| power | 3 mW | 1.497 mW | tt | extracted array and bias |
| logic_bench, logic_reset | 0, 0 | 0, 0 | RTL | `make test` |
| sfdr | 45 dBc in every seed | 65.69 to 65.81 dBc over 120 seeds; model INL up to 0.133 LSB | three corners at 1.08 V | model |
| agreement | 0.15 LSB | largest 0.00021 / 0.00011 / 0.00039 LSB over 10 seeds | slow_cold / tt / fast_hot at 1.08 V | model against extracted array and bias |
| flow_setup, flow_hold | 0 ns or more | 1.763 ns, 0.166 ns | slow and fast Liberty, 5% derate | routed logic |
| flow_violations | 0 | 0 | | routed logic |

That run's log names clock_buffer, cell, sg13g2_buf_1 and sg13g2_buf_4, and unit and
switch_pair in the model's block decks, as "simulated from the SPICE netlist, with no layout
extracted"; the array and the bias come from `build/signoff/boxsteer/netlists/`, headed
"extracted by Magic". Every whole-DAC post step reads its ngspice log and fails a run that
shows a failed source stepping or ngspice's transient operating point, and none did. The first
settling run with the drawn bias did, until the bias's inner nodes got nodesets
(`doc/failures.rst`). The linearity figures differ from those of earlier runs on the same seeds
because the drawn bias adds device instances, and a kit seed fixes a sequence of draws, not
which device gets each draw.

The extracted array gives the whole Metal1 area of outp and outn as the junction of one device
each, which makes settling read long; the stand-in row above gives each finger its own share
(pending tool item extraction_junctions, `doc/failures.rst`).

![Drawn unit array](doc/array.png)

![Drawn bias](doc/bias.png)

Crossings of process, supply, temperature and passives are in `doc/crossings.rst`, the
switching order, its gradient figures and the vdd drop across the array in
`doc/error_budget.rst`.

### Cell row (CI run of commit b7ae09f)

A `.ci/run` on a clean clone of commit b7ae09f (CI=true, empty HOME) ended green with exit 0 in
3762 s (62.7 minutes), 2.7 minutes over the 60 minutes that the drawn blocks allow. A niced
release run and `make junctions` shared the machine during that run. All four configurations
ended SIGNOFF PASS: boxsteer (spec 14 of 14, faults 3 of 3), array, bias and cell_row (DRC, LVS,
pex, settling and spread at three corners, the row_taps layout fault caught at LVS). The rows
below are extracted array, bias and row; the whole-DAC benches simulate the row's resistance
extraction as reduced by `boxsteer/reduce.py` (`doc/failures.rst`). The deck of
`signoff/cell_row.toml` drives the decoder lines from sources at vddd levels timed as the logic
would; standard-cell line drivers were not tried in that analog configuration.

| Row | Limit | Figure | Schematic cells (CI run of commit c5352e1) |
|---|---|---|---|
| spread (own row, `signoff/cell_row.toml`) | 20 ps | met at three corners; 12.2 / 19.6 / 9.6 ps at tt / slow_cold / fast_hot in scratch runs of the same netlist | 1.8 ps at tt (scratch) |
| settling, slow_cold | 10 ns | 8.70 ns (`boxsteer.toml`), 8.73 ns (`cell_row.toml`) | 8.40 ns |
| glitch | 2 pV s | 0.069 to 0.299 pV s | 0.148 to 0.220 pV s |
| power, tt | 3 mW | 1.644 mW | 1.497 mW |
| ramp | 0.5 LSB | largest 0.026 LSB | 0.026 LSB |
| sine | 45 dBc | 54.1 dBc | 54.1 dBc |
| settling, junction stand-in | | 7.23 ns (`make junctions`, commit b7ae09f) | 6.95 ns |

The next landing's own CI run, on a clean clone of commit 1d840d5 (which changed only text
after b7ae09f), passed in 3485 s (58.1 minutes), within the 60 minutes.

`signoff run --release` at commit b7ae09f (clone beside shared/, niced under the CI run): array
and bias SIGNOFF PASS; cell_row SIGNOFF FAIL only because its niced ngspice runs hit the
20-minute time-out while the CI run held the cores; the boxsteer release run was stopped
unfinished at the end of the session. The release runs of this commit are still to be recorded.

### Static linearity

Linearity is computed from the DC bench of cell currents and output conductance
(`benches/static.sp`): one run of the extracted array and bias reads the 65 cell currents with
both outputs held, the array's output conductance and both load curves, and
`python3 -m boxsteer.linearity` solves every code from them. The agreement bench runs the same
deck and netlist with the full 256-code sweep, so the method is checked against transistors at
every corner on every CI run.

### Bench run times

One ngspice thread per run, eight runs side by side, from the file times of each run folder of
the CI run of commit c5352e1. The configurations of the array and the bias ran beside it on two
cores each and took under two minutes apiece.

| Bench | Simulated | Runs | Wall time per run | Plan's allowance | Core-minutes |
|---|---|---|---|---|---|
| linearity | cell, conductance and load sweeps of the DC bench, 145 points, KLU | 120 | 12 to 38 s, median 16 s | 20 s | 41.2 |
| fullscale | 52-point DC sweep | 3 | 9 to 10 s | 15 s | 0.5 |
| settling | 182 ns, trapezoidal, KLU | 3 | 127 to 153 s | 200 s | 7.2 |
| glitch | 182 ns, trapezoidal, KLU, reltol 1e-5 | 3 | 261 to 285 s | 300 s | 13.7 |
| function | 362 ns, 15 periods of 14 codes | 3 | 315 to 349 s | 7 min | 16.8 |
| ramp | 1382 ns, one segment of 64 codes | 4 | 1228 to 1263 s | 25 min | 83.1 |
| sine | 702 ns | 1 | 682 s | 13 min | 11.4 |
| power | 702 ns | 1 | 694 s | 13 min | 11.6 |
| model | block DC, AC and .noise, then the model | 120 | 3 to 13 s, median 4 s | 10 s | 12.7 |
| agreement | the DC bench and its 256-code sweep | 30 | 46 to 82 s, median 58 s | 60 s | 31.1 |
| flow | stock OpenROAD flow and report, 2 threads | 1 | 51 s | about 5 min | 0.8 |

The specification rows took 1764 s and the faults 58 s. Linearity fell from 204 to 41
core-minutes. The medians of linearity, model and agreement are within their allowances, but
runs that share the machine with the long transients are slower: 44 of the 120 linearity runs,
40 of the 120 model runs and 12 of the 30 agreement runs are over. Every other bench is within
its allowance. The benches add up to 230 core-minutes, which sets the run's length on eight
cores. The whole run took 31 minutes, within the 60 minutes that the drawn blocks allow and a
minute over the specification's 30-minute aim.

### Simulator settings

Two studies, each run once on 2026-12-24 in scratch `signoff sim` runs of the whole-IP
configuration with the kit's line drivers extracted (the working tree of commit c65d5de with the line drivers listed, before the
array's Metal1 cut), one ngspice thread per run and six to nine runs side by side, so the times
are under load. `make study` (`benches/study.py`) writes the same configurations and reruns the
list. Every deck integrates with trapezoidal steps and KLU; the reference is reltol 1e-5 (glitch
1e-6).

Tolerance and time step, row extracted with capacitance only:

| Setting | Settling slow_cold / tt | Glitch slow_cold / tt | Function slow_cold / tt | Ramp segment 3, tt |
|---|---|---|---|---|
| reference: 1e-5, glitch 1e-6, 1 ns | 8.7227 / 7.7787 ns (299 / 304 s) | 0.2787 / 0.0871 pV s (553 / 601 s) | 0.028527 / 0.020640 LSB (825 / 769 s) | not finished within the bench's 45 minutes |
| 1e-4, glitch 1e-5, 1 ns (signed setting) | 8.6926 / 7.7944 ns (150 / 167 s) | 0.2803 / 0.0866 pV s (333 / 302 s) | 0.028498 / 0.020635 LSB (420 / 436 s) | 0.026575 LSB (1482 s) |
| 3e-4, glitch 1e-4, 1 ns | 8.6440 / 7.7318 ns (112 / 132 s), 0.079 ns off | 0.1998 / 0.0863 pV s (187 / 166 s), 0.079 pV s off | 0.028396 / 0.020633 LSB (286 / 280 s) | 0.026540 LSB (986 s) |
| 3e-4, 2 ns | | | 0.028521 / 0.020690 LSB (285 / 273 s) | 0.026533 LSB (960 s) |
| 1e-4, 2 ns | 8.6903 / 7.7947 ns (150 / 154 s) | | | |

Row extracted with resistance (as signed), slow_cold unless named:

| Setting | Settling | Glitch | Function | Ramp segment 3, tt | Sine, tt | Power, tt |
|---|---|---|---|---|---|---|
| 1e-4, glitch 1e-5 | 8.7066 ns (198 s) | 0.2981 pV s (426 s) | 0.028475 LSB (435 s); fast_hot 0.034694 LSB | | | |
| 3e-4 | | | 0.028504 LSB (363 s); fast_hot 0.034659 LSB | 0.026541 LSB (1267 s) | 54.111 dBc (674 s) | 1.6450 mW (696 s) |
| 1e-3 | | | 0.028873 LSB (281 s); tt 0.020967; fast_hot 0.078593 LSB, 0.044 off | 0.026566 LSB (983 s) | 54.113 dBc (576 s) | 1.6442 mW (592 s) |
| 3e-3 | | | 0.262218 LSB (252 s), 0.23 off | | | |

Outcome, against tolerances of 0.05 ns, 0.02 LSB and 0.01 pV s:

- Settling keeps reltol 1e-4 (3e-4 moved it by 0.079 ns at slow_cold) and glitch 1e-5 (1e-4
  moved it by 0.079 pV s; 1e-5 is 0.0016 pV s from 1e-6).
- Ramp, function, sine and power run at 3e-4, set in their decks: the ramp and function figures
  moved under 0.001 LSB, against the reference for function and against 1e-4 for the ramp,
  whose run at 1e-5 did not finish. 1e-3 moved function by 0.044 LSB at fast_hot.
- A 2 ns time step changed neither the figures nor the run time, so the step stays 1 ns.
- Row study: with capacitance only, settling (8.6926 against 8.7066 ns) and function (0.028498
  against 0.028475 LSB) agree with the rc extraction, but glitch reads 0.2803 against
  0.2981 pV s, 0.018 pV s apart, while the tolerance study puts the numerical error at
  0.0016 pV s. `signoff/boxsteer.toml` keeps the row's rc extraction.

### Release

`signoff run --release` of each configuration, run on 2026-12-24 in a clone of commit c5352e1
with the locked files beside it, so each lock check compared the copies:

| Configuration | Verdict | Checks | Time |
|---|---|---|---|
| `signoff/boxsteer.toml` | SIGNOFF PASS | lock, spec (14 of 14 rows), faults (3 of 3) | 1993 s |
| `signoff/array.toml` | SIGNOFF PASS | lock, DRC, LVS, pex, spec (full scale at three corners), faults (1 of 1) | under 2 minutes |
| `signoff/bias.toml` | SIGNOFF PASS | lock, DRC, LVS, pex, spec (full scale at three corners), faults (1 of 1) | under 2 minutes |

No row of the specification is open. Three rows of the project's own stay in
`signoff/pending` and gate nothing. In that run the cell row and its configuration were not built yet, so the
cells and the clock buffer are still schematics with estimated wires. One load misses its own
block budget of 225 to 275 ohm at two crossings, while every row is met there. The tool item
extraction_junctions keeps the sign-off settling figures long (8.40 ns against 6.95 ns with
each finger's own junction share at slow_cold).

## 10-bit variant (first cut)

The 10-bit version keeps the loads, the bias topology, the switch pair, the cell and the
logic's structure, with 6+4 segmentation: 63 unary cells of 16 units of 1 uA and four binary
cells of 1, 2, 4 and 8 units give 1023 units and 1.023 mA, the 8-bit swing on the same loads.
A unary cell still carries 16 uA, so its switch pair, cell and driver are the 8-bit ones.

```
 d[9:0] --> register and decoder (LsbBits = 4) --> 63 row/column + 4 LSB lines --> 67 cells --> switch pairs --> outp/outn
 iref --> bias10 (replica of ten unit10 sources) --> vbp, vbc --> 1023 unit10 sources in 64 groups of 16 tiles
```

| Block | File | State |
|---|---|---|
| unit10 | `xschem/unit10.sch` | source 2 u by 4 u, cascode 1.5 u by 0.5 u, the 8-bit current density |
| bias10 | `xschem/bias10.sch` | the 8-bit bias with replica and copy of ten unit10 sources at 10 uA |
| array10 | `spice/array10.spice`, written by `spice/array.py` | 64 groups of 16 tiles, the last with the 1, 2, 4 and 8 unit cells and a dummy; not drawn, no wire loads yet |
| switching order | `layout/switching_order.txt` | the 8-bit table serves both, since both arrays are 8 by 8 groups |
| logic | `rtl/`, parameter LsbBits | register and decoder of both widths in Verilator against the reference model |

### Figures so far

Block bench `benches/blocks/bias10.sp` (`make blocks BLOCK_BENCHES=bias10` with the corner on
the command line), schematic, runs of 2026-12-24 on the work tree that became this commit:

| Figure | Budget | tt, 27 C, 1.08 V | ss, -40 C, 1.08 V | ff, 125 C, 1.08 V | ff, 125 C, 1.32 V |
|---|---|---|---|---|---|
| unit current | 1 uA within 2% | 1.0025 uA | 1.0022 uA | 1.0033 uA | 1.0049 uA |
| unit Rout at 0.5 to 0.6 V | 130 Mohm | 556 Mohm | 554 Mohm | 207 Mohm | 1573 Mohm |
| sigma(I)/I of 64 units, kit mismatch library | 1% | 0.76% | 0.78% | | |
| tail of a 16-unit group, switch on at 0.29 V | | 0.476 V | 0.580 V | 0.358 V | 0.358 V |

The tail and the source and cascode voltages at ss match the 8-bit bench (0.580 V, 0.28 V and
0.22 V), so the headroom is the 8-bit headroom.

`make cells10` (`boxsteer/cells10.py`, not in CI) holds every tail of bias10 and the 1023
unit10 sources at 0.5 V, with no switch pairs, in 40 seeds of the kit's mismatch library at
each corner and 1.08 V, and sums the 67 cell currents as ideal outputs. Schematic, run of
2026-12-24 on the work tree that became this commit, 3.7 minutes on six cores:

| Corner | INL 1.0 and DNL 0.5 LSB | Monotonic | INL, largest | INL, median | DNL, largest | Unit sigma from the cells |
|---|---|---|---|---|---|---|
| tt | 40 of 40 | 40 of 40 | 0.331 LSB | 0.192 LSB | 0.181 LSB | 0.71% |
| slow_cold | 40 of 40 | 40 of 40 | 0.375 LSB | 0.221 LSB | 0.205 LSB | 0.80% |
| fast_hot | 40 of 40 | 40 of 40 | 0.287 LSB | 0.166 LSB | 0.157 LSB | 0.61% |

It leaves out output conductance, the switch pairs and the loads, which the 10-bit DC bench of
the configuration still has to add. A scratch operating point of bias10, array10 with every
cell on outp and both loads (schematic, run of 2026-12-24, no committed bench) gave 1.0247 mA
full scale at ss, -40 C and 1.08 V.

The logic of both widths builds in Verilator, and `make test` runs the self-checking bench of
each against its reference model over every code, in sequence and shuffled with resets
(`make logic-bench` and `make logic10-bench`, `failures = 0` in runs of 2026-12-24 on this work
tree). The 10-bit d_cosim library is `make logic10`, outside `make all` since no CI bench loads it, and `spice/logic10.spice` holds its
bridges and 18 line drivers; no 10-bit transistor bench uses it yet.

The gradient check of `python3 -m boxsteer.order` reads the same table with groups of 16 units:
0.29 LSB for a 0.9% diagonal gradient against 2.87 LSB in row order (model).

### Not built yet

`signoff/boxsteer10.toml` and its limits file, the 10-bit top and cell row, the whole-DAC,
static, model and agreement benches, the planted fault and the bench timings are not built.
The variant stands as one row, `variant_10bit`, in `signoff/pending`, and no 10-bit figure is
signed off.

## Running it

Two commands do all the set-up on a machine of this project's kind (ngspice 45, xschem,
Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff` on the path):

```
make main    # typical ramp in four segments and the sine, plot in doc/main.png
make test    # measurement tests, logic bench and reset bench
```

`make main` runs five whole-DAC transients side by side and takes about 20 minutes on eight
cores (1220 s on 2026-12-24 at commit b14bea3, with the three runs of `make dynamics` beside
it for its first ten minutes). It
prints each segment's largest INL and DNL and the sine's SFDR as signoff prints them, then
redraws `doc/main.png`. That run gave 0.011 / 0.019 / 0.026 / 0.018 LSB in segments 1 to 4 and
54.1 dBc, on the extracted array and bias.

Longer runs are make targets whose results are committed:

| Target | Runs | Writes |
|---|---|---|
| `make flow-bench` | the stock OpenROAD flow on the register and decoder, about a minute | slack and violations |
| `make dynamics` | the full-scale step held for 57 periods and the step back to code 0, on the extracted array and bias at three corners, about 17 minutes | `boxsteer/dynamics.csv` |
| `make junctions` | settling at slow_cold on the extracted array with each output finger's own junction share, the stand-in check of the pending tool item extraction_junctions, about 3 minutes | the settling figure |
| `make model-budget` | the model's block simulations at fast_hot, 1.08 V, seed 1, against the block budgets | pass or the missed budget |
| `make datasheet RUN=folder` | reads a `signoff run` folder | the plots and electrical table of `doc/datasheet.rst` |
| `make blocks` | block benches at one corner (`mk/blocks.mk`) | results on the terminal |

`signoff` is the project's sign-off tool and a tool the project needs. `signoff run
signoff/boxsteer.toml` runs every bench at its corners and mismatch samples, the planted faults
and the pending list. `signoff run signoff/array.toml` and `signoff run signoff/bias.toml` judge
each drawn block with DRC, LVS and extraction, and hold full scale on the extracted array and
bias. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in
`signoff/pending`, the run ends with SIGNOFF OPEN.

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
| `xschem/` | leaf cells: bias, unit, switch_pair, cell, clock_buffer, and the 10-bit bias10 and unit10 |
| `layout/` | Magic scripts of the drawn array and bias and their shared procedures, switching order table, render and vdd-drop scripts |
| `spice/` | array, array10, load, logic netlists and top; array.spice, array10.spice and top.spice are written by their generators |
| `rtl/` | input register, thermometer decoder and the d_cosim wrapper |
| `benches/` | sign-off decks, the whole-DAC harness, block benches, logic and reset benches |
| `boxsteer/` | measurements behind the post steps, the model and its benches, the plots |
| `flow/` | OpenROAD flow of the register and decoder: configuration, SDC, report |
| `tests/` | measurement tests and planted faults |
| `signoff/` | configuration, locked limits copy and pending list |
| `doc/` | error budget, design review and design failures |
