* Whole-DAC harness without the logic, for the cell row's own configuration. The decoder lines
* are driven from sources at vddd levels, timed as the register and decoder would drive them.
* A bench defines .func code(n), the code that d carries in period n, before it includes this file.

.include $ROOT/spice/array.spice
.include $ROOT/spice/cell_row.spice
.include $ROOT/spice/load.spice
.include $ROOT/spice/top.spice

* SUPPLIES
vvdd vdd 0 {vdd}

* REFERENCE
iref iref 0 10u
rref iref 0 20meg
cref iref 0 1p

* CLOCK
* Rising edges at 10 ns + n * 20 ns capture d, falling edges at 20 ns + n * 20 ns update.
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50

* DATA
* d is only recorded here, so the post steps decode the codes as on the whole DAC.
.func period(t) {floor((t - 1n) / 20n)}
.func edge(t) {min(max((t - 1n - 20n * floor((t - 1n) / 20n)) / 100p, 0), 1)}
.func bit(c, b) {floor(c / 2 ** b) - 2 * floor(c / 2 ** (b + 1))}
.func level(t, b) {vddd * (bit(code(period(t) - 1), b) + (bit(code(period(t)), b) - bit(code(period(t) - 1), b)) * edge(t))}
bd0 d0 0 v = level(time, 0)
bd1 d1 0 v = level(time, 1)
bd2 d2 0 v = level(time, 2)
bd3 d3 0 v = level(time, 3)
bd4 d4 0 v = level(time, 4)
bd5 d5 0 v = level(time, 5)
bd6 d6 0 v = level(time, 6)
bd7 d7 0 v = level(time, 7)

* DECODER LINES
* Code n reaches the lines 0.5 ns after its capture edge, the register's and decoder's delay on
* the whole DAC, with 100 ps edges.
.func line_period(t) {floor((t - 10.5n) / 20n)}
.func line_edge(t) {min(max((t - 10.5n - 20n * floor((t - 10.5n) / 20n)) / 100p, 0), 1)}
.func msb(c) {floor(c / 4)}
.func row_on(c, i) {floor(msb(c) / 8) >= i ? 1 : 0}
.func col_on(c, j) {msb(c) - 8 * floor(msb(c) / 8) > j ? 1 : 0}
.func row_line(t, i) {vddd * (row_on(code(line_period(t) - 1), i) + (row_on(code(line_period(t)), i) - row_on(code(line_period(t) - 1), i)) * line_edge(t))}
.func col_line(t, j) {vddd * (col_on(code(line_period(t) - 1), j) + (col_on(code(line_period(t)), j) - col_on(code(line_period(t) - 1), j)) * line_edge(t))}
.func lsb_line(t, b) {vddd * (bit(code(line_period(t) - 1), b) + (bit(code(line_period(t)), b) - bit(code(line_period(t) - 1), b)) * line_edge(t))}
brow1 drive_row1 0 v = row_line(time, 1)
brow2 drive_row2 0 v = row_line(time, 2)
brow3 drive_row3 0 v = row_line(time, 3)
brow4 drive_row4 0 v = row_line(time, 4)
brow5 drive_row5 0 v = row_line(time, 5)
brow6 drive_row6 0 v = row_line(time, 6)
brow7 drive_row7 0 v = row_line(time, 7)
bcol0 drive_col0 0 v = col_line(time, 0)
bcol1 drive_col1 0 v = col_line(time, 1)
bcol2 drive_col2 0 v = col_line(time, 2)
bcol3 drive_col3 0 v = col_line(time, 3)
bcol4 drive_col4 0 v = col_line(time, 4)
bcol5 drive_col5 0 v = col_line(time, 5)
bcol6 drive_col6 0 v = col_line(time, 6)
blsb0 drive_lsb0 0 v = lsb_line(time, 0)
blsb1 drive_lsb1 0 v = lsb_line(time, 1)

* DAC
xdac vdd 0 iref clk drive_row1 drive_row2 drive_row3 drive_row4 drive_row5 drive_row6 drive_row7
+ drive_col0 drive_col1 drive_col2 drive_col3 drive_col4 drive_col5 drive_col6 drive_lsb0 drive_lsb1
+ outp outn top_lines

* NEXT STAGE
xnextp outp 0 next_stage
xnextn outn 0 next_stage

.include $ROOT/benches/start.spice
