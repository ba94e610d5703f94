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

Every whole-IP row simulates netlists that signoff extracts from layouts: the array and the
bias with capacitance, the cell row with resistance (reduced by `boxsteer/reduce.py`,
`doc/failures.rst`), and the kit's line drivers sg13g2_buf_4 and sg13g2_buf_1 from the kit's
own layout with capacitance only (`parasitics = "c"`). The loads are still the kit's rppd
schematics. The full datasheet is `doc/datasheet.rst`.

The figures below come from one whole `.ci/run` on a clean clone of commit d0387f9 (CI=true,
empty HOME) on 2026-12-24, which took 38.9 minutes (2333 s) with nothing else on the machine
and ended SIGNOFF PASS for all four configurations: boxsteer (spec 14 of 14 rows, faults 3 of
3), array, bias and cell_row (DRC, LVS, pex, spec and faults each). That clone had no
`../shared` beside it, so its lock checks had nothing to compare; the release runs below
compared them. The last column is the status that signoff printed for the row.

| Row | Specification | Figure | Corner | Simulated | Printed |
|---|---|---|---|---|---|
| full_scale | 0.969 to 1.071 mA | 1.0219 / 1.0227 / 1.0234 mA | slow_cold / tt / fast_hot | extracted array and bias | met |
| full_scale in `array.toml` and `bias.toml` | 0.969 to 1.071 mA | 1.0219 / 1.0227 / 1.0234 mA in each | slow_cold / tt / fast_hot | extracted array and bias | met |
| linearity | INL 1.0 and DNL 0.5 LSB in 36 of 40 seeds at 1.08 V | 40 of 40 seeds at every corner; largest INL 0.101 / 0.088 / 0.076 LSB, DNL 0.046 / 0.040 / 0.035 LSB | slow_cold / tt / fast_hot | extracted array and bias, DC bench | met |
| monotonic | every seed | 120 of 120 | three corners at 1.08 V | extracted array and bias, DC bench | met |
| dnl_quarter (stretch) | DNL 0.25 LSB in 36 of 40 seeds | 40 of 40 at every corner | three corners at 1.08 V | extracted array and bias, DC bench | met (stretch) |
| settling | 10 ns | 7.167 / 6.015 / 5.683 ns | slow_cold / tt / fast_hot | extracted array, bias, row and line drivers | met |
| settling in `cell_row.toml` | 10 ns | 7.165 / 6.021 / 5.675 ns | slow_cold / tt / fast_hot | extracted array, bias and row, kit line driver | met |
| spread in `cell_row.toml` | 20 ps | 19.52 / 12.18 / 9.61 ps | slow_cold / tt / fast_hot | extracted array, bias and row, kit line driver | met |
| settling, junction stand-in | | 7.037 ns (`make junctions` in the CI clone after the run) | slow_cold | extracted array, bias, row and line drivers, each output finger's own junction share | |
| kick (budget 20 mV) | | 11.57 / 3.72 / 0.52 mV | slow_cold / tt / fast_hot | extracted array, bias, row and line drivers | |
| glitch (stretch) | 2 pV s | 0.403 / 0.054 / 0.051 pV s; tail excursion 34.4 / 37.5 / 46.1 mV | slow_cold / tt / fast_hot | extracted array, bias, row and line drivers | met (stretch) |
| function | 0.5 LSB | 0.031 / 0.022 / 0.036 LSB | slow_cold / tt / fast_hot | extracted array, bias, row and line drivers | met |
| ramp | 0.5 LSB | 0.010 / 0.018 / 0.024 / 0.018 LSB in segments 1 to 4 | tt | extracted array, bias, row and line drivers | met |
| sine (stretch) | 45 dBc | 54.1 dBc | tt | extracted array, bias, row and line drivers | met (stretch) |
| power | 3 mW | 1.645 mW | tt | extracted array, bias, row and line drivers | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | RTL | `make test` | met |
| sfdr | 45 dBc in every seed | 65.69 to 65.81 dBc over 120 seeds; model INL up to 0.133 LSB | three corners at 1.08 V | model | met on the schematic |
| agreement | 0.15 LSB | largest 0.00019 / 0.00015 / 0.00042 LSB over 10 seeds | slow_cold / tt / fast_hot at 1.08 V | model against extracted array and bias | met |
| flow_setup, flow_hold | 0 ns or more | 1.763 ns, 0.166 ns | slow and fast Liberty, 5% derate | routed logic | met |
| flow_violations | 0 | 0 | | routed logic | met |

No whole-DAC row is printed as met on the schematic any more: in the CI run of commit c65d5de,
with the line drivers and the clock-input buffer taken from the kit's SPICE, settling, glitch,
power, ramp, function and sine were. sfdr still is, because the model takes its block figures
from the unit and switch_pair schematics, which are not drawn alone; the run's log names those
two as "simulated from the SPICE netlist, with no layout extracted". The values.csv of the run
gives every boxsteer row's netlist as `configured` and every row of the drawn configurations as
`layout`. Every whole-DAC post step reads its ngspice log and fails a run that shows a failed
source stepping or ngspice's transient operating point, and none did. The linearity figures
differ from those of earlier runs on the same seeds because the drawn blocks changed their
device instances, and a kit seed fixes a sequence of draws, not which device gets each draw.

The kick is the wrong-way step of the outputs at the update edge; it rose from 4.7 mV at
slow_cold with schematic cells (CI run of commit c5352e1) to 11.6 mV with the row extracted.
The glitch's tail excursion rose from 23.4 / 18.9 / 19.6 mV in that run to the figures above.

The extracted array still gives the Metal1 of outp and outn as the junction of one device each
(pending tool item extraction_junctions). The drawing now lands Metal1 only under the output
contacts and takes the outputs to Metal3 at once, which cut that Metal1 from 224.77 um2 and
1898 um to 51.38 um2 and 564.2 um a side (`doc/failures.rst`), and the lump's share of settling
at slow_cold from 1.47 ns to 0.13 ns against the stand-in.

![Drawn unit array](doc/array.png)

![Drawn bias](doc/bias.png)

Crossings of process, supply, temperature and passives are in `doc/crossings.rst`, the
switching order, its gradient figures and the vdd drop across the array in
`doc/error_budget.rst`.

### Earlier runs

Whole-IP figures as the netlists changed, each from a clean-clone CI run; settling, the
stand-in and the kick at slow_cold, glitch at its worst corner, power at tt:

| Commit | Cells and row | Line drivers | Output Metal1 a side | Settling | Stand-in | Kick | Glitch | Power |
|---|---|---|---|---|---|---|---|---|
| c5352e1 | schematics, estimated wires | kit SPICE | 224.77 um2 | 8.40 ns | 6.95 ns | 4.7 mV | 0.220 pV s | 1.497 mW |
| b7ae09f, c65d5de | row extracted, rc | kit SPICE | 224.77 um2 | 8.70 ns | 7.23 ns | 10.6 mV | 0.299 pV s | 1.644 mW |
| d0387f9 | row extracted, rc | kit layout, extracted c | 51.38 um2 | 7.17 ns | 7.04 ns | 11.6 mV | 0.403 pV s | 1.645 mW |

The stand-in figures come from `make junctions` runs at each commit (8d19142 for the first
line, which changed no netlist against c5352e1). c65d5de added the 10-bit blocks and changed
no 8-bit netlist; the kick of the second line is its figure, from the design review's finding
E5, and the others are those of b7ae09f. Glitch at slow_cold rose from 0.298 pV s in a scratch
run with the line drivers extracted before the Metal1 cut (section Simulator settings) to
0.403 pV s after it; its cause was not studied, and it stays a fifth of the 2 pV s stretch
limit. The row's spread in its own configuration was 19.6 ps at slow_cold at b7ae09f (scratch
run) and is 19.52 ps in this run, against 20 ps.

### Static linearity

Linearity is computed from the DC bench of cell currents and output conductance
(`benches/static.sp`): one run of the extracted array and bias reads the 65 cell currents with
both outputs held, the array's output conductance and both load curves, and
`python3 -m boxsteer.linearity` solves every code from them. The agreement bench runs the same
deck and netlist with the full 256-code sweep, so the method is checked against transistors at
every corner on every CI run.

### Bench run times

One ngspice thread per run, eight runs side by side, from the file times of each run folder.
The earlier figures are those of the CI run of commit c65d5de (read from its run folders; the
design review's finding E6 gives its ramp and settling; blank cells were not read), the later ones of the CI run of
commit d0387f9 that the results above come from. Between them the line drivers were extracted,
the array's output Metal1 was cut, and ramp, function, sine and power moved to reltol 3e-4
(section Simulator settings). The configurations of the array, the bias and the cell row ran
beside the whole IP's on two cores each.

| Bench | Simulated | Runs | Wall time per run, c65d5de | Wall time per run, d0387f9 | Plan's allowance | Core-minutes, d0387f9 |
|---|---|---|---|---|---|---|
| linearity | cell, conductance and load sweeps of the DC bench, 145 points, KLU | 120 | | 14 to 39 s, median 18 s | 20 s | 45.8 |
| fullscale | 52-point DC sweep | 3 | | 10 to 12 s | 15 s | 0.5 |
| settling | 182 ns, trapezoidal, KLU, reltol 1e-4 | 3 | 282 to 305 s | 202 to 241 s | 200 s | 11.1 |
| glitch | 182 ns, reltol 1e-5 | 3 | about 540 s | 364 to 410 s | 300 s | 19.2 |
| function | 362 ns, 15 periods of 14 codes, reltol 3e-4 | 3 | about 580 s | 275 to 285 s | 7 min | 14.1 |
| ramp | 1382 ns, one segment of 64 codes, reltol 3e-4 | 4 | 2126 to 2229 s | 1127 to 1186 s | 25 min | 76.6 |
| sine | 702 ns, reltol 3e-4 | 1 | 1173 s | 646 s | 13 min | 10.8 |
| power | 702 ns, reltol 3e-4 | 1 | 1204 s | 637 s | 13 min | 10.6 |
| model | block DC, AC and .noise, then the model | 120 | | 2 to 11 s, median 4 s | 10 s | 10.8 |
| agreement | the DC bench and its 256-code sweep | 30 | | 38 to 73 s, median 59 s | 60 s | 28.4 |
| flow | stock OpenROAD flow and report, 2 threads | 1 | | 42 s | about 5 min | 0.7 |

| Figure | c65d5de | d0387f9 |
|---|---|---|
| whole `.ci/run` | 3363 s (56.1 minutes) | 2333 s (38.9 minutes) |
| whole IP's specification rows | 2994 s | 1760 s |
| whole IP's planted faults | | 456 s |
| cell row's configuration, spec rows | | 692 s |

A ramp segment now takes under 20 minutes against the 25 minutes aimed at, and the whole run
39 minutes against 45. Settling and glitch are still over the plan's allowances of 200 and
300 s, by 41 and 110 s at most: both keep their tighter tolerances, and the row's resistance
extraction doubled their cost. The medians of linearity and model are within their allowances
and agreement's is 59 s against 60 s, but runs that share the machine with the long transients
are slower. The benches add up to 229 core-minutes. Each whole-DAC bench's time-out is now five
times its longest run here, since the machines differ up to threefold (section Release).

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

`signoff run --release` of each configuration at commit ba850cb, run from 16:55 on 2026-12-25
in a clone beside `../shared`, so each lock check compared the copies, after the CI run of
ba850cb had finished and with nothing else on the machine. The three drawn configurations ran
on two cores each beside the whole IP's, as in CI. Commits fda4e1c and ba850cb change no
netlist, deck or limit against d0387f9, whose CI run gives the figures above.

| Configuration | Verdict | Checks | Time |
|---|---|---|---|
| `signoff/array.toml` | SIGNOFF PASS | lock, DRC, LVS, pex, spec (full scale at three corners), faults (1 of 1) | 88 s |
| `signoff/bias.toml` | SIGNOFF PASS | lock, DRC, LVS, pex, spec (full scale at three corners), faults (1 of 1) | 99 s |
| `signoff/cell_row.toml` | SIGNOFF PASS | lock, DRC, LVS, pex, spec (settling and spread at three corners), faults (1 of 1) | 1258 s |
| `signoff/boxsteer.toml` | SIGNOFF PASS | lock, spec (14 of 14 rows, 2921 s), faults (3 of 3, 966 s) | 3888 s |

An earlier release attempt at d0387f9, on a machine 2.3 to 3 times slower than that of the CI
run (one settling run at slow_cold took 477 s against 224 s for the whole of `make junctions`
on the CI run's machine), got no whole-IP verdict: glitch, power, function and the four ramp
segments ended at the time-outs of the time (20, 30, 15 and 45 minutes). The time-outs were
then raised as section Bench run times gives.

No row of the specification is open. Five rows of the project's own stay in `signoff/pending`
and gate nothing: load_range (one load misses its own block budget of 225 to 275 ohm at two
crossings, while every row is met there), loads and macro (the drawn loads and the macro are
not built yet), extraction_junctions (the tool item above) and variant_10bit (the 10-bit
variant is built as blocks only).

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

`make main` runs five whole-DAC transients side by side. Its last run on a fresh clone took
2177 s (36 minutes, commit c65d5de, design review finding E8), when a ramp segment took 2126 to
2229 s in CI; since commit d0387f9 a segment takes 1127 to 1186 s in CI, and `make main` has
not been run on a fresh clone since. It prints each segment's largest INL and DNL and the
sine's SFDR as signoff prints them, then redraws `doc/main.png`. The segments' figures and the
sine's in the CI run of commit d0387f9 are 0.010 / 0.018 / 0.024 / 0.018 LSB and 54.1 dBc
(results above), on the extracted array, bias, row and line drivers.

Longer runs are make targets whose results are committed:

| Target | Runs | Writes |
|---|---|---|
| `make flow-bench` | the stock OpenROAD flow on the register and decoder, about a minute | slack and violations |
| `make dynamics` | the full-scale step held for 57 periods and the step back to code 0, on the extracted array and bias at three corners, about 17 minutes | `boxsteer/dynamics.csv` |
| `make junctions` | settling at slow_cold on the extracted array with each output finger's own junction share, the rest as the whole IP's settling row, the stand-in check of the pending tool item extraction_junctions, about 4 minutes | the settling figure and the kick |
| `make study` | the tolerance, time-step and row-extraction studies of the section Simulator settings (`benches/study.py`), six runs side by side; its reference ramp at reltol 1e-5 alone is allowed two hours | each run's figure and time |
| `make model-budget` | the model's block simulations at fast_hot, 1.08 V, seed 1, against the block budgets | pass or the missed budget |
| `make datasheet RUN=folder` | reads a `signoff run` folder | the plots and electrical table of `doc/datasheet.rst` |
| `make blocks` | block benches at one corner (`mk/blocks.mk`) | results on the terminal |

`signoff` is the project's sign-off tool and a tool the project needs. `signoff run
signoff/boxsteer.toml` runs every bench at its corners and mismatch samples, the planted faults
and the pending list. `signoff run signoff/array.toml` and `signoff run signoff/bias.toml` judge
each drawn block with DRC, LVS and extraction, and hold full scale on the extracted array and
bias. Only a run whose last line is SIGNOFF PASS is signed off. A run in which all that fails
stands in `signoff/pending` ends with SIGNOFF OPEN; the rows there today are the project's own
keys and gate nothing.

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
