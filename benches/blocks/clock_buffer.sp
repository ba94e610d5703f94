clock buffer driving the array clock wiring, skew between the nearest and the farthest cell
* Kit libraries, temperature and supplies of the corner, written by make
.include corner.spice
.options method=gear reltol=1e-4

* Run from the folder that holds cells.spice, the netlists of cell, clock_buffer
* and switch_pair with their .subckt lines restored.
.include cells.spice

* SUPPLIES
vclock vdd_clock 0 {vdd}
vcell vdd_cell 0 {vdd}
vtail vdd_tail 0 {vdd}

* CLOCK PIN
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rclk clk_source clk 50
xbuffer vdd_clock 0 clk clkc clkr clock_buffer
cclkr clkr 0 5f

* ARRAY CLOCK WIRING
* The spine is Metal3, 1 um wide, 20 um per section along the array edge. Each row
* is Metal2, 0.5 um wide, 20 um per cell. ccell is the clkc load of one cell,
* from the charge it draws at tt. The nearest cell (on s1) and the farthest cell
* (at the end of row 8) are real cells.
.param ccell=4.7f
.subckt clock_row in end ccell_end=4.7f
r1 in n1 3.52
r2 n1 n2 3.52
r3 n2 n3 3.52
r4 n3 n4 3.52
r5 n4 n5 3.52
r6 n5 n6 3.52
r7 n6 n7 3.52
r8 n7 end 3.52
c1 n1 0 {5.6f+ccell}
c2 n2 0 {5.6f+ccell}
c3 n3 0 {5.6f+ccell}
c4 n4 0 {5.6f+ccell}
c5 n5 0 {5.6f+ccell}
c6 n6 0 {5.6f+ccell}
c7 n7 0 {5.6f+ccell}
c8 end 0 {5.6f+ccell_end}
.ends
rspine1 clkc s1 1.76
rspine2 s1 s2 1.76
rspine3 s2 s3 1.76
rspine4 s3 s4 1.76
rspine5 s4 s5 1.76
rspine6 s5 s6 1.76
rspine7 s6 s7 1.76
rspine8 s7 s8 1.76
cspine1 s1 0 7f
cspine2 s2 0 7f
cspine3 s3 0 7f
cspine4 s4 0 7f
cspine5 s5 0 7f
cspine6 s6 0 7f
cspine7 s7 0 7f
cspine8 s8 0 7f
xrow1 s1 end1 clock_row
xrow2 s2 end2 clock_row
xrow3 s3 end3 clock_row
xrow4 s4 end4 clock_row
xrow5 s5 end5 clock_row
xrow6 s6 end6 clock_row
xrow7 s7 end7 clock_row
xrow8 s8 clkc_far clock_row ccell_end=0

* NEAR AND FAR CELLS
* Both turn on in period 1 and off in period 2.
vrow row_source 0 pwl(0 0 21.3n 0 21.4n {vddd} 41.3n {vddd} 41.4n 0)
rrow row_source row 1k
xnear vdd_cell 0 s1 row 0 vdd_cell gp_near gn_near cell
xfar vdd_cell 0 clkc_far row 0 vdd_cell gp_far gn_far cell
itailnear vdd_tail tail_near 16u
ctailnear tail_near 0 15f
xpairnear vdd_tail tail_near gp_near gn_near out 0 switch_pair
itailfar vdd_tail tail_far 16u
ctailfar tail_far 0 15f
xpairfar vdd_tail tail_far gp_far gn_far out 0 switch_pair
vout out 0 0.29
* Gate lines: 28.6 to 29.3 fF extracted in the array and 8 fF from the cells to its edge
cwirenearp gp_near 0 37f
cwirenearn gn_near 0 37f
cwirefarp gp_far 0 37f
cwirefarn gn_far 0 37f

.control
set num_threads=1
save v(clk) v(clkc) v(clkr) v(s1) v(clkc_far) v(gp_near) v(gn_near) v(gp_far) v(gn_far) v(vdd_clock)
tran 2p 60n

* LIMITS
* A failed meas keeps the old value, so every result starts at a sentinel.
let sentinel = 1e9
let supply = v(vdd_clock)[0]
let half = supply / 2
let failed = 0

* CLOCK ARRIVAL
* Update edges are the falling clk edges 1 to 2 (clkc rises). The register clock
* must rise with clk.
let near_rise = sentinel
let far_rise = sentinel
let near_fall = sentinel
let far_fall = sentinel
let clkr_rise = sentinel
let clkr_fall = sentinel
meas tran near_rise trig v(clk) val=$&half fall=2 targ v(s1) val=$&half rise=2
meas tran far_rise trig v(clk) val=$&half fall=2 targ v(clkc_far) val=$&half rise=2
meas tran near_fall trig v(clk) val=$&half rise=3 targ v(s1) val=$&half fall=3
meas tran far_fall trig v(clk) val=$&half rise=3 targ v(clkc_far) val=$&half fall=3
meas tran clkr_rise trig v(clk) val=$&half rise=3 targ v(clkr) val=$&half rise=3
meas tran clkr_fall trig v(clk) val=$&half fall=3 targ v(clkr) val=$&half fall=3
if near_rise >= sentinel | far_rise >= sentinel | near_fall >= sentinel | far_fall >= sentinel | clkr_rise >= sentinel | clkr_fall >= sentinel
  let failed = failed + 1
  echo "FAIL: a clock edge was not found"
end
if clkr_rise <= 0 | clkr_rise > 1e-9 | clkr_fall <= 0 | clkr_fall > 1e-9
  let failed = failed + 1
  echo "FAIL: clkr does not follow clk within 1 ns"
end
if near_rise <= 0 | far_rise <= 0 | near_rise > 1e-9 | far_rise > 1e-9
  let failed = failed + 1
  echo "FAIL: clkc does not rise within 1 ns of the falling clk"
end

* GATE DELAY OF THE NEAR AND FAR CELLS
let near_on = sentinel
let far_on = sentinel
let near_off = sentinel
let far_off = sentinel
meas tran near_on trig v(clk) val=$&half fall=2 targ v(gp_near) val=$&half fall=1
meas tran far_on trig v(clk) val=$&half fall=2 targ v(gp_far) val=$&half fall=1
meas tran near_off trig v(clk) val=$&half fall=3 targ v(gn_near) val=$&half fall=1
meas tran far_off trig v(clk) val=$&half fall=3 targ v(gn_far) val=$&half fall=1
if near_on >= sentinel | far_on >= sentinel | near_off >= sentinel | far_off >= sentinel
  let failed = failed + 1
  echo "FAIL: a cell did not switch"
end
if near_on <= 0 | far_on <= 0 | near_off <= 0 | far_off <= 0 | near_on > 3e-9 | far_on > 3e-9 | near_off > 3e-9 | far_off > 3e-9
  let failed = failed + 1
  echo "FAIL: a cell delay is outside 0 to 3 ns"
end

* SKEW
let skew_clkc_ps = (far_rise - near_rise) * 1e12
let skew_on_ps = (far_on - near_on) * 1e12
let skew_off_ps = (far_off - near_off) * 1e12
let skew_ps = abs(skew_clkc_ps)
if abs(skew_on_ps) > skew_ps
  let skew_ps = abs(skew_on_ps)
end
if abs(skew_off_ps) > skew_ps
  let skew_ps = abs(skew_off_ps)
end
if skew_ps > 20
  let failed = failed + 1
  echo "FAIL: skew above 20 ps"
end

* SUMMARY
let clkc_rise_near_ps = near_rise * 1e12
let clkc_rise_far_ps = far_rise * 1e12
let clkc_fall_near_ps = near_fall * 1e12
let clkc_fall_far_ps = far_fall * 1e12
let clkr_rise_ps = clkr_rise * 1e12
let clkr_fall_ps = clkr_fall * 1e12
let gate_on_near_ps = near_on * 1e12
let gate_on_far_ps = far_on * 1e12
let gate_off_near_ps = near_off * 1e12
let gate_off_far_ps = far_off * 1e12
echo "result clkc_rise_near_ps $&clkc_rise_near_ps"
echo "result clkc_rise_far_ps $&clkc_rise_far_ps"
echo "result clkc_fall_near_ps $&clkc_fall_near_ps"
echo "result clkc_fall_far_ps $&clkc_fall_far_ps"
echo "result clkr_rise_ps $&clkr_rise_ps"
echo "result clkr_fall_ps $&clkr_fall_ps"
echo "result gate_on_near_ps $&gate_on_near_ps"
echo "result gate_on_far_ps $&gate_on_far_ps"
echo "result gate_off_near_ps $&gate_off_near_ps"
echo "result gate_off_far_ps $&gate_off_far_ps"
echo "result skew_clkc_ps $&skew_clkc_ps"
echo "result skew_on_ps $&skew_on_ps"
echo "result skew_off_ps $&skew_off_ps"
echo "result skew_ps $&skew_ps"
echo "result failures $&failed"
.endc
.end
