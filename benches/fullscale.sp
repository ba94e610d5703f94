fullscale
.include $ROOT/spice/array.spice
.include $ROOT/spice/load.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 20meg
cref iref 0 1p

* DAC CORE
xbias vdd 0 iref vbp vbc bias
xarray vdd 0 vbp vbc outp outn
+ gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn
+ gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn
+ gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn
+ gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn gp gn
+ gp gn array
vsensep outp loadp 0
vsensen outn loadn 0
xloadp loadp 0 load
xloadn loadn 0 load

* GATES
* Every cell moves together from code 0 to code 255. The gates ramp in small steps because
* Newton fails on a full-swing gate step.
vcode code 0 0
bgp gp 0 v = vdd * (1 - v(code) / 255)
bgn gn 0 v = vdd * v(code) / 255

.control
set num_threads=1
dc vcode 0 255 5
let last = length(v(code)) - 1
let ifs_ma = (i(vsensep)[$&last] - i(vsensen)[$&last]) * 1e3
let ifs_zero_ma = (i(vsensep)[0] - i(vsensen)[0]) * 1e3
let unit_ua = (i(vsensep)[$&last] + i(vsensen)[$&last]) / 255 * 1e6
let viref_v = v(iref)[$&last]
let ipin_ua = 10 + viref_v / 20
let vbp_v = v(vbp)[$&last]
let vbc_v = v(vbc)[$&last]
print ifs_ma ifs_zero_ma unit_ua viref_v ipin_ua vbp_v vbc_v
.endc
.end
