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

First cut, schematic with estimated wire loads; no layout is drawn yet. Each figure names its
run: `signoff sim signoff/boxsteer.toml BENCH --corner C --samples 0` (or the samples shown).

RESULTS_TABLE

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
