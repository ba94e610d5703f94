register, decoder and line drivers at 50 MHz
* Kit libraries, temperature and supplies of the corner, written by make
.include corner.spice
.include stdcells.spice
.include spice/logic.spice
.options method=gear reltol=1e-4

* The d_cosim delay stands for the flop clock-to-output and two decode
* gates of sg13g2_stdcell, which come to about 0.35 ns at tt. It is fixed
* and does not follow the corner.
.model logic_cosim d_cosim(simulation="logic_library/boxsteer_cosim.so" delay=350p)

* SUPPLY
vsupply vddd 0 {vddd}

* CLOCK AND RESET PINS
* clk rises at 10.05 ns + k * 20 ns and loads the code of period k.
vclk clk_source 0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vreset rst_n_source 0 pwl(0 0 25n 0 25.1n {vddd} 145n {vddd} 145.1n 0 155n 0 155.1n {vddd})
rreset rst_n_source rst_n 50

* CODE PINS
* d changes at 2 ns + k * 20 ns. Periods 0 and 7 are clocked in reset.
* period:  0   1  2   3   4   5  6   7  8
* d:       255 0  255 127 128 37 200 85 170
vd0 d0_source 0 pwl(0 {vddd} 22n {vddd} 22.1n 0 42n 0 42.1n {vddd} 82n {vddd} 82.1n 0 102n 0 102.1n {vddd} 122n {vddd} 122.1n 0 142n 0 142.1n {vddd} 162n {vddd} 162.1n 0)
vd1 d1_source 0 pwl(0 {vddd} 22n {vddd} 22.1n 0 42n 0 42.1n {vddd} 82n {vddd} 82.1n 0 162n 0 162.1n {vddd})
vd2 d2_source 0 pwl(0 {vddd} 22n {vddd} 22.1n 0 42n 0 42.1n {vddd} 82n {vddd} 82.1n 0 102n 0 102.1n {vddd} 122n {vddd} 122.1n 0 142n 0 142.1n {vddd} 162n {vddd} 162.1n 0)
vd3 d3_source 0 pwl(0 {vddd} 22n {vddd} 22.1n 0 42n 0 42.1n {vddd} 82n {vddd} 82.1n 0 122n 0 122.1n {vddd} 142n {vddd} 142.1n 0 162n 0 162.1n {vddd})
vd4 d4_source 0 pwl(0 {vddd} 22n {vddd} 22.1n 0 42n 0 42.1n {vddd} 82n {vddd} 82.1n 0 142n 0 142.1n {vddd} 162n {vddd} 162.1n 0)
vd5 d5_source 0 pwl(0 {vddd} 22n {vddd} 22.1n 0 42n 0 42.1n {vddd} 82n {vddd} 82.1n 0 102n 0 102.1n {vddd} 122n {vddd} 122.1n 0 162n 0 162.1n {vddd})
vd6 d6_source 0 pwl(0 {vddd} 22n {vddd} 22.1n 0 42n 0 42.1n {vddd} 82n {vddd} 82.1n 0 122n 0 122.1n {vddd} 162n {vddd} 162.1n 0)
vd7 d7_source 0 pwl(0 {vddd} 22n {vddd} 22.1n 0 42n 0 42.1n {vddd} 62n {vddd} 62.1n 0 82n 0 82.1n {vddd} 102n {vddd} 102.1n 0 122n 0 122.1n {vddd} 142n {vddd} 142.1n 0 162n 0 162.1n {vddd})
rd0 d0_source d0 50
rd1 d1_source d1 50
rd2 d2_source d2 50
rd3 d3_source d3 50
rd4 d4_source d4 50
rd5 d5_source d5 50
rd6 d6_source d6 50
rd7 d7_source d7 50

* BLOCK UNDER TEST
xlogic vddd 0 clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 lsb0 lsb1 logic

* LINE WIRE LOADS
crow1 row1 0 100f
crow2 row2 0 100f
crow3 row3 0 100f
crow4 row4 0 100f
crow5 row5 0 100f
crow6 row6 0 100f
crow7 row7 0 100f
ccol0 col0 0 100f
ccol1 col1 0 100f
ccol2 col2 0 100f
ccol3 col3 0 100f
ccol4 col4 0 100f
ccol5 col5 0 100f
ccol6 col6 0 100f
clsb0 lsb0 0 100f
clsb1 lsb1 0 100f

.control
set num_threads=1
save vddd clk row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 lsb0 lsb1
tran 10p 182n
let failures = 0
let supply = -1
meas tran supply find v(vddd) at=1n
if supply <= 0
  echo "logic bench: no supply level"
  let failures = failures + 1
end
let half = supply / 2

* LINE LEVELS
* Each check falls on a falling edge of clk, where the cells sample the lines.
* The check at 148 ns is inside the second reset, before any clock edge.
compose times values 20.05n 40.05n 60.05n 80.05n 100.05n 120.05n 140.05n 148n 160.05n 180.05n
compose codes values 0 0 255 127 128 37 200 0 0 170
let index = 0
repeat 10
  let when = times[index]
  let code = codes[index]
  let unary = floor(code / 4)
  let full_rows = floor(unary / 8)
  let partial = unary - 8 * full_rows
  let wrong = 0

  * let takes > as output redirection, so comparisons use ge and gt.
  let i = 1
  repeat 7
    let level = -1
    meas tran level find v(row$&i) at=$&when
    let expected = full_rows ge i
    if level < 0 | (expected = 1 & level < 0.9 * supply) | (expected = 0 & level > 0.1 * supply)
      let wrong = wrong + 1
    end
    let i = i + 1
  end

  let j = 0
  repeat 7
    let level = -1
    meas tran level find v(col$&j) at=$&when
    let expected = partial gt j
    if level < 0 | (expected = 1 & level < 0.9 * supply) | (expected = 0 & level > 0.1 * supply)
      let wrong = wrong + 1
    end
    let j = j + 1
  end

  let j = 0
  repeat 2
    let level = -1
    meas tran level find v(lsb$&j) at=$&when
    let expected = floor(code / (2 ^ j)) - 2 * floor(code / (2 ^ (j + 1)))
    if level < 0 | (expected = 1 & level < 0.9 * supply) | (expected = 0 & level > 0.1 * supply)
      let wrong = wrong + 1
    end
    let j = j + 1
  end

  if wrong > 0
    echo "logic bench: $&wrong wrong lines for code $&code at $&when s"
  end
  let failures = failures + wrong
  let index = index + 1
end

* CLOCK TO ROW DELAY
* row1 rises on the edge at 50.05 ns (0 to 255), row7 falls on the edge at 70.05 ns (255 to 127).
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(clk) val=$&half rise=1 td=49n targ v(row1) val=$&half rise=1 td=49n
meas tran delay_fall trig v(clk) val=$&half rise=1 td=69n targ v(row7) val=$&half fall=1 td=69n
if delay_rise <= 0 | delay_rise > 10n | delay_fall <= 0 | delay_fall > 10n
  echo "logic bench: clock to row delay missing or longer than half a period"
  let failures = failures + 1
end
let clock_to_row_rise_ps = delay_rise * 1e12
let clock_to_row_fall_ps = delay_fall * 1e12
print clock_to_row_rise_ps clock_to_row_fall_ps
echo "failures = $&failures"
.endc
.end
