switch cell with the clock buffer and a switch pair, every decode path at 50 MHz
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
* The falling edge of clk at 11.05 ns + k * 20 ns is the update edge of period k.
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rclk clk_source clk 50
xbuffer vdd_clock 0 clk clkc clkr clock_buffer
cclkr clkr 0 5f

* ARRAY CLOCK WIRING
* The spine is Metal3, 1 um wide, 20 um per section along the array edge. Each row
* is Metal2, 0.5 um wide, 20 um per cell. ccell is the clkc load of one cell,
* from the charge it draws at tt.
.param ccell=4.7f
.subckt clock_row in end ccell_end=5.6f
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
cspine1 s1 0 {7f+ccell}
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

* CELL UNDER TEST
* It sits at the far end of the last row, which gets the latest clkc in the array.
xcell vdd_cell 0 clkc_far row row_next col gp gn cell

* DECODE INPUTS
* Codes change 300 ps after each rising edge of clk, half a period before the
* update edge, at the decoder supply vddd. The 1 kOhm resistors stand in for the
* decoder outputs. Periods 11 and 12 toggle col alone with row high and row_next
* low, as in the LSB cells.
* period    0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
* row       0 0 1 0 1 1 1 1 0 1 1  1  1  0  1  0  0  1  0  0  0  1
* row_next  0 0 1 1 1 0 1 1 1 1 0  0  0  0  0  0  0  1  0  1  1  0
* col       0 0 0 0 0 0 0 1 1 1 1  0  1  1  1  0  0  1  0  0  1  0
* on        0 0 1 0 1 0 1 1 0 1 1  0  1  0  1  0  0  1  0  0  0  0
vrow row_source 0 pwl(0 0 41.3n 0 41.4n {vddd} 61.3n {vddd} 61.4n 0 81.3n 0 81.4n {vddd} 161.3n {vddd} 161.4n 0 181.3n 0 181.4n {vddd} 261.3n {vddd} 261.4n 0 281.3n 0 281.4n {vddd} 301.3n {vddd} 301.4n 0 341.3n 0 341.4n {vddd} 361.3n {vddd} 361.4n 0 421.3n 0 421.4n {vddd})
vnext next_source 0 pwl(0 0 41.3n 0 41.4n {vddd} 101.3n {vddd} 101.4n 0 121.3n 0 121.4n {vddd} 201.3n {vddd} 201.4n 0 341.3n 0 341.4n {vddd} 361.3n {vddd} 361.4n 0 381.3n 0 381.4n {vddd} 421.3n {vddd} 421.4n 0)
vcol col_source 0 pwl(0 0 141.3n 0 141.4n {vddd} 221.3n {vddd} 221.4n 0 241.3n 0 241.4n {vddd} 301.3n {vddd} 301.4n 0 341.3n 0 341.4n {vddd} 361.3n {vddd} 361.4n 0 401.3n 0 401.4n {vddd} 421.3n {vddd} 421.4n 0)
rrow row_source row 1k
rnext next_source row_next 1k
rcol col_source col 1k

* SWITCH PAIR
* A group of four cascoded unit sources is an ideal 16 uA with the capacitance
* of four unit drains (3.6 fF each at tt). The outputs sit near 0.29 V.
.param ctail=15f
itail vdd_tail tail 16u
ctail tail 0 {ctail}
xpair vdd_tail tail gp gn outp outn switch_pair
voutp outp 0 0.29
voutn outn 0 0.29

* GATE LINES
* gate_load is the wire load of each gate line. Run ngspice -D gate_load=40f to try
* another load, for example the smallest and largest extracted gate pairs.
.param gate_load=10f
cwirep gp 0 {gate_load}
cwiren gn 0 {gate_load}

* MEASUREMENT AIDS
bgate gate_difference 0 v=v(gp)-v(gn)

.control
set num_threads=1
save v(clk) v(gp) v(gn) v(tail) v(gate_difference) v(vdd_cell) i(vcell) i(vclock)
if $?gate_load
  alterparam gate_load = $gate_load
  reset
end
tran 2p 442n

* CHECK LIMITS
* A failed meas keeps the old value, so every result starts at a sentinel.
let sentinel = 1e9
let supply = v(vdd_cell)[0]
let half = supply / 2
let limit_glitch = 0.1 * supply
let failed = 0
let delay_max = -1
let delay_min = 1
let delay_max_on = -1
let delay_min_on = 1
let delay_max_off = -1
let delay_min_off = 1
let tail_worst = 0
let cross_worst = -1
let transitions = 0
let holds = 0

* PERIODS
set names = ( hold_000 on_row_next_110 off_row_010 on_row_110 off_next_100 on_next_110 hold_col_111 off_row_011 on_row_111 hold_next_101 off_col_100 on_col_101 off_row_001 on_row_101 off_row_col_000 hold_000 on_all_111 off_all_000 hold_next_010 hold_col_011 hold_all_100 )
set states = ( 0 1 0 1 0 1 1 0 1 1 0 1 0 1 0 0 1 0 0 0 0 )
let index = 0
let previous = 0
foreach name $names
  let index = index + 1
  let state = $states[$&index]
  let edge = 11.05e-9 + index * 20e-9
  let from = edge - 0.5e-9
  let to = edge + 4e-9
  let settled = edge + 8e-9
  let fallnumber = index + 1

  * Gate levels after the edge
  let gpend = sentinel
  let gnend = sentinel
  meas tran gpend find v(gp) at=$&settled
  meas tran gnend find v(gn) at=$&settled
  if gpend >= sentinel | gnend >= sentinel
    let failed = failed + 1
    echo "FAIL: $name gate levels not measured"
  else
    if state > 0.5
      if gpend > 0.1 * supply | gnend < 0.9 * supply
        let failed = failed + 1
        echo "FAIL: $name should be on (gp low, gn high)"
      end
    else
      if gpend < 0.9 * supply | gnend > 0.1 * supply
        let failed = failed + 1
        echo "FAIL: $name should be off (gp high, gn low)"
      end
    end
  end

  * Tail excursion
  let tailbefore = sentinel
  let tailmax = sentinel
  let tailmin = sentinel
  meas tran tailbefore find v(tail) at=$&from
  meas tran tailmax max v(tail) from=$&from to=$&to
  meas tran tailmin min v(tail) from=$&from to=$&to
  if tailbefore >= sentinel | tailmax >= sentinel | tailmin >= sentinel
    let failed = failed + 1
    echo "FAIL: $name tail not measured"
    let tail_mv = sentinel
  else
    let tail_mv = (tailmax - tailbefore) * 1e3
    if (tailbefore - tailmin) * 1e3 > tail_mv
      let tail_mv = (tailbefore - tailmin) * 1e3
    end
  end
  if tail_mv > tail_worst
    let tail_worst = tail_mv
  end

  if state = previous
    * Held state
    let holds = holds + 1
    let gpmax = sentinel
    let gpmin = sentinel
    let gnmax = sentinel
    let gnmin = sentinel
    meas tran gpmax max v(gp) from=$&from to=$&to
    meas tran gpmin min v(gp) from=$&from to=$&to
    meas tran gnmax max v(gn) from=$&from to=$&to
    meas tran gnmin min v(gn) from=$&from to=$&to
    if gpmax >= sentinel | gpmin >= sentinel | gnmax >= sentinel | gnmin >= sentinel
      let failed = failed + 1
      echo "FAIL: $name gate glitch not measured"
      let glitch = sentinel
    else
      let glitch = gpmax - gpmin
      if gnmax - gnmin > glitch
        let glitch = gnmax - gnmin
      end
    end
    if glitch > limit_glitch
      let failed = failed + 1
      echo "FAIL: $name held gate moves by more than a tenth of the supply"
    end
    let glitch_mv = glitch * 1e3
    echo "hold $name glitch_mv $&glitch_mv tail_mv $&tail_mv"
  else
    * Switching, gp falls through gn when the cell turns on
    let transitions = transitions + 1
    let delay = sentinel
    let vcross = sentinel
    if state > 0.5
      meas tran delay trig v(clk) val=$&half fall=$&fallnumber targ v(gate_difference) val=0 td=$&from fall=1
    else
      meas tran delay trig v(clk) val=$&half fall=$&fallnumber targ v(gate_difference) val=0 td=$&from rise=1
    end
    meas tran vcross find v(gp) when v(gate_difference)=0 td=$&from cross=1
    if delay >= sentinel | vcross >= sentinel
      let failed = failed + 1
      echo "FAIL: $name gate crossing not found"
    else
      if delay <= 0 | delay > 3e-9
        let failed = failed + 1
        echo "FAIL: $name delay outside 0 to 3 ns"
      end
      if delay > delay_max
        let delay_max = delay
      end
      if delay < delay_min
        let delay_min = delay
      end
      if state > 0.5
        if delay > delay_max_on
          let delay_max_on = delay
        end
        if delay < delay_min_on
          let delay_min_on = delay
        end
      else
        if delay > delay_max_off
          let delay_max_off = delay
        end
        if delay < delay_min_off
          let delay_min_off = delay
        end
      end
      if vcross > cross_worst
        let cross_worst = vcross
      end
    end
    let delay_ps = delay * 1e12
    let cross_mv = vcross * 1e3
    echo "switch $name delay_ps $&delay_ps cross_mv $&cross_mv tail_mv $&tail_mv"
  end
  let previous = state
end
if transitions < 14 | holds < 7
  let failed = failed + 1
  echo "FAIL: not every period was measured"
end

* SUPPLY CURRENT
* Averaged over periods 1 to 21. The tail source has its own supply.
let icell = sentinel
let iclock = sentinel
meas tran icell avg i(vcell) from=21.05n to=441.05n
meas tran iclock avg i(vclock) from=21.05n to=441.05n
if icell >= sentinel | iclock >= sentinel | icell >= 0 | iclock >= 0
  let failed = failed + 1
  echo "FAIL: supply current not measured"
end

* BUDGETS
if (delay_max - delay_min) > 20e-12
  let failed = failed + 1
  echo "FAIL: delay spread above 20 ps"
end
if tail_worst > 50
  let failed = failed + 1
  echo "FAIL: tail excursion above 50 mV"
end
if cross_worst > half
  let failed = failed + 1
  echo "FAIL: gates cross above half the supply"
end

* SUMMARY
let delay_spread_ps = (delay_max - delay_min) * 1e12
let delay_spread_on_ps = (delay_max_on - delay_min_on) * 1e12
let delay_spread_off_ps = (delay_max_off - delay_min_off) * 1e12
let delay_min_ps = delay_min * 1e12
let delay_max_ps = delay_max * 1e12
let cross_mv_worst = cross_worst * 1e3
let tail_mv_worst = tail_worst
let current_ua_cell = -icell * 1e6
let current_ua_clock_buffer = -iclock * 1e6
let power_uw_array = supply * (65 * current_ua_cell + current_ua_clock_buffer)
let gate_load_ff = @cwirep[capacitance] * 1e15
echo "result gate_load_ff $&gate_load_ff"
echo "result delay_min_ps $&delay_min_ps"
echo "result delay_max_ps $&delay_max_ps"
echo "result delay_spread_ps $&delay_spread_ps"
echo "result delay_spread_on_ps $&delay_spread_on_ps"
echo "result delay_spread_off_ps $&delay_spread_off_ps"
echo "result cross_mv_worst $&cross_mv_worst"
echo "result tail_mv_worst $&tail_mv_worst"
echo "result current_ua_cell $&current_ua_cell"
echo "result current_ua_clock_buffer $&current_ua_clock_buffer"
echo "result power_uw_array $&power_uw_array"
echo "result failures $&failed"
.endc
.end
