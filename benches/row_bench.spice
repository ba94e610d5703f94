* Whole-DAC harness without the logic, for the cell row's own configuration. The decoder lines
* are driven through the kit's line drivers on vddd, from sources timed as the register and
* decoder would drive them.
* A bench defines .func code(n), the code that d carries in period n, before it includes this file.

.include $ROOT/spice/array.spice
.include $ROOT/spice/cell_row.spice
.include $ROOT/spice/load.spice
.include $ROOT/spice/top.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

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
* Code n reaches the driver inputs 0.5 ns after its capture edge, the register's and decoder's
* delay on the whole DAC, with 100 ps edges.
.func line_period(t) {floor((t - 10.5n) / 20n)}
.func line_edge(t) {min(max((t - 10.5n - 20n * floor((t - 10.5n) / 20n)) / 100p, 0), 1)}
.func msb(c) {floor(c / 4)}
.func row_on(c, i) {floor(msb(c) / 8) >= i ? 1 : 0}
.func col_on(c, j) {msb(c) - 8 * floor(msb(c) / 8) > j ? 1 : 0}
.func row_line(t, i) {vddd * (row_on(code(line_period(t) - 1), i) + (row_on(code(line_period(t)), i) - row_on(code(line_period(t) - 1), i)) * line_edge(t))}
.func col_line(t, j) {vddd * (col_on(code(line_period(t) - 1), j) + (col_on(code(line_period(t)), j) - col_on(code(line_period(t) - 1), j)) * line_edge(t))}
.func lsb_line(t, b) {vddd * (bit(code(line_period(t) - 1), b) + (bit(code(line_period(t)), b) - bit(code(line_period(t) - 1), b)) * line_edge(t))}
brow1 logic_row1 0 v = row_line(time, 1)
brow2 logic_row2 0 v = row_line(time, 2)
brow3 logic_row3 0 v = row_line(time, 3)
brow4 logic_row4 0 v = row_line(time, 4)
brow5 logic_row5 0 v = row_line(time, 5)
brow6 logic_row6 0 v = row_line(time, 6)
brow7 logic_row7 0 v = row_line(time, 7)
bcol0 logic_col0 0 v = col_line(time, 0)
bcol1 logic_col1 0 v = col_line(time, 1)
bcol2 logic_col2 0 v = col_line(time, 2)
bcol3 logic_col3 0 v = col_line(time, 3)
bcol4 logic_col4 0 v = col_line(time, 4)
bcol5 logic_col5 0 v = col_line(time, 5)
bcol6 logic_col6 0 v = col_line(time, 6)
blsb0 logic_lsb0 0 v = lsb_line(time, 0)
blsb1 logic_lsb1 0 v = lsb_line(time, 1)

* LINE DRIVERS
xdriver_row1 drive_row1 logic_row1 vddd 0 sg13g2_buf_4
xdriver_row2 drive_row2 logic_row2 vddd 0 sg13g2_buf_4
xdriver_row3 drive_row3 logic_row3 vddd 0 sg13g2_buf_4
xdriver_row4 drive_row4 logic_row4 vddd 0 sg13g2_buf_4
xdriver_row5 drive_row5 logic_row5 vddd 0 sg13g2_buf_4
xdriver_row6 drive_row6 logic_row6 vddd 0 sg13g2_buf_4
xdriver_row7 drive_row7 logic_row7 vddd 0 sg13g2_buf_4
xdriver_col0 drive_col0 logic_col0 vddd 0 sg13g2_buf_4
xdriver_col1 drive_col1 logic_col1 vddd 0 sg13g2_buf_4
xdriver_col2 drive_col2 logic_col2 vddd 0 sg13g2_buf_4
xdriver_col3 drive_col3 logic_col3 vddd 0 sg13g2_buf_4
xdriver_col4 drive_col4 logic_col4 vddd 0 sg13g2_buf_4
xdriver_col5 drive_col5 logic_col5 vddd 0 sg13g2_buf_4
xdriver_col6 drive_col6 logic_col6 vddd 0 sg13g2_buf_4
xdriver_lsb0 drive_lsb0 logic_lsb0 vddd 0 sg13g2_buf_4
xdriver_lsb1 drive_lsb1 logic_lsb1 vddd 0 sg13g2_buf_4

* DAC
xdac vdd 0 iref clk drive_row1 drive_row2 drive_row3 drive_row4 drive_row5 drive_row6 drive_row7
+ drive_col0 drive_col1 drive_col2 drive_col3 drive_col4 drive_col5 drive_col6 drive_lsb0 drive_lsb1
+ outp outn top_lines

* NEXT STAGE
xnextp outp 0 next_stage
xnextn outn 0 next_stage

.include $ROOT/benches/start.spice
