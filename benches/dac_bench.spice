* Whole-DAC harness shared by the transient benches. A bench defines .func code(n), the code
* that d carries in period n, before it includes this file.

.include $ROOT/spice/array.spice
.include $ROOT/spice/cell_row.spice
.include $ROOT/spice/load.spice
.include $ROOT/spice/logic.spice
.include $ROOT/spice/top.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* REFERENCE
* 10 uA drawn out of the pin by a cascoded sink
iref iref 0 10u
rref iref 0 20meg
cref iref 0 1p

* CLOCK
* Rising edges at 10 ns + n * 20 ns capture d. The falling edges at 20 ns + n * 20 ns are the
* update edges.
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50

* RESET
vreset reset_source 0 pwl(0 0 3n 0 3.1n {vddd})
rreset reset_source rst_n 50

* DATA
* Code n is driven from 1 ns + n * 20 ns with 100 ps edges, 9 ns before its capture edge.
* code(n) compares n with a margin of 0.5, because == on the floor of a time quotient
* missed some periods.
.func period(t) {floor((t - 1n) / 20n)}
.func edge(t) {min(max((t - 1n - 20n * floor((t - 1n) / 20n)) / 100p, 0), 1)}
.func bit(c, b) {floor(c / 2 ** b) - 2 * floor(c / 2 ** (b + 1))}
.func level(t, b) {vddd * (bit(code(period(t) - 1), b) + (bit(code(period(t)), b) - bit(code(period(t) - 1), b)) * edge(t))}
bd0 data0 0 v = level(time, 0)
bd1 data1 0 v = level(time, 1)
bd2 data2 0 v = level(time, 2)
bd3 data3 0 v = level(time, 3)
bd4 data4 0 v = level(time, 4)
bd5 data5 0 v = level(time, 5)
bd6 data6 0 v = level(time, 6)
bd7 data7 0 v = level(time, 7)
rd0 data0 d0 50
rd1 data1 d1 50
rd2 data2 d2 50
rd3 data3 d3 50
rd4 data4 d4 50
rd5 data5 d5 50
rd6 data6 d6 50
rd7 data7 d7 50

* DAC
xdac vdd vddd 0 iref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 outp outn top

* NEXT STAGE
xnextp outp 0 next_stage
xnextn outn 0 next_stage

.include $ROOT/benches/start.spice
