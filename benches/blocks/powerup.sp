bias and array at power-up, code 255, time from the end of the vdd ramp to a settled output
* Kit libraries, temperature and supplies of the corner, written by make
.include corner.spice
.include cells.spice
.include spice/array.spice
.include spice/load.spice
.options method=gear reltol=1e-4

* SUPPLY
vvdd vdd 0 pwl(0 0 100n {vdd})

* REFERENCE
* The reference is taken to be a cascoded sink that is enabled from t = 0 and needs 0.2 V at the
* pin before it draws its whole 10 uA. Below that its current falls linearly to zero, because an
* ideal source would pull the pin far below ground while vdd is still low.
biref iref 0 i = 10u * min(max(v(iref), 0) / 0.2, 1)
rref iref 0 20meg
cref iref 0 1p
xbias vdd 0 iref vbp vbc bias

* ARRAY AT CODE 255
* gn follows the vdd ramp through a zero-volt source.
vgp gp 0 0
vgn gn vdd 0
xarray vdd 0 vbp vbc outp outn
+ gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn
+ gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn
+ gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn
+ gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn
+ gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn
+ array

* LOADS
xloadp outp 0 load
xloadn outn 0 load
xcloadp outp 0 cap_cmim w=36.5u l=36.5u
xcloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save v(vdd) v(iref) v(vbp) v(vbc) v(outp) v(outn)
tran 1n 20u 0 10n

* LIMITS
* A failed meas keeps the old value, so every result starts at a sentinel.
let sentinel = 1e9
let failed = 0
let ramp_end = 100n

* FINAL VALUES
* Means over the last microsecond, checked against the microsecond before it
let out = v(outp) - v(outn)
let out_final = sentinel
let out_before = sentinel
let vbp_final = sentinel
let vbp_before = sentinel
let vbc_final = sentinel
let vbc_before = sentinel
meas tran out_final avg out from=19u to=20u
meas tran out_before avg out from=18u to=19u
meas tran vbp_final avg v(vbp) from=19u to=20u
meas tran vbp_before avg v(vbp) from=18u to=19u
meas tran vbc_final avg v(vbc) from=19u to=20u
meas tran vbc_before avg v(vbc) from=18u to=19u
if out_final >= sentinel | out_before >= sentinel | vbp_final >= sentinel | vbp_before >= sentinel | vbc_final >= sentinel | vbc_before >= sentinel
  let failed = failed + 1
  echo "FAIL: a final value was not measured"
end
if out_final <= 0.2 | out_final >= 0.3
  let failed = failed + 1
  echo "FAIL: outp - outn at code 255 is outside 0.2 to 0.3 V"
end

* BANDS
* The band of out_final / 510 is a quarter of the differential LSB, because code 0 gives
* -out_final. The time into half an LSB (out_final / 255) is printed beside it. The bias
* lines are settled within 1 mV.
let out_band = out_final / 510
let half_lsb = out_final / 255
let line_band = 1m
if abs(out_final - out_before) > out_band / 10 | abs(vbp_final - vbp_before) > line_band / 10 | abs(vbc_final - vbc_before) > line_band / 10
  let failed = failed + 1
  echo "FAIL: still moving in the last two microseconds"
end

* SETTLING
* The last crossing of each error into its band, so the signal stays inside from then on
let out_error = abs(out - out_final) - out_band
let out_coarse = abs(out - out_final) - half_lsb
let vbp_error = abs(v(vbp) - vbp_final) - line_band
let vbc_error = abs(v(vbc) - vbc_final) - line_band
let out_cross = sentinel
let coarse_cross = sentinel
let vbp_cross = sentinel
let vbc_cross = sentinel
meas tran out_cross when out_error=0 cross=last
meas tran coarse_cross when out_coarse=0 cross=last
meas tran vbp_cross when vbp_error=0 cross=last
meas tran vbc_cross when vbc_error=0 cross=last
if out_cross >= sentinel | coarse_cross >= sentinel | vbp_cross >= sentinel | vbc_cross >= sentinel
  let failed = failed + 1
  echo "FAIL: a settling crossing was not found"
end
if out_cross <= ramp_end | coarse_cross <= ramp_end | vbp_cross <= ramp_end | vbc_cross <= ramp_end
  let failed = failed + 1
  echo "FAIL: a signal is settled before the vdd ramp ends"
end
if out_cross >= 18u | vbp_cross >= 18u | vbc_cross >= 18u
  let failed = failed + 1
  echo "FAIL: a signal settles inside the window of its final value"
end

* SUMMARY
* Figures are printed only when every measure above has succeeded.
let powerup_us = (out_cross - ramp_end) * 1e6
let powerup_half_lsb_us = (coarse_cross - ramp_end) * 1e6
let vbp_settle_us = (vbp_cross - ramp_end) * 1e6
let vbc_settle_us = (vbc_cross - ramp_end) * 1e6
let out_final_mv = out_final * 1e3
let vbp_v = vbp_final
let vbc_v = vbc_final
if failed = 0
  echo "result powerup_us $&powerup_us"
  echo "result powerup_half_lsb_us $&powerup_half_lsb_us"
  echo "result vbp_settle_us $&vbp_settle_us"
  echo "result vbc_settle_us $&vbc_settle_us"
  echo "result out_final_mv $&out_final_mv"
  echo "result vbp_v $&vbp_v"
  echo "result vbc_v $&vbc_v"
end
echo "result failures $&failed"
.endc
.end
