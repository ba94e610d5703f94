bias, one group of four units, its switch pair and one load, DC
* Kit libraries, temperature and supplies of the corner, written by make
.include corner.spice
.include cells.spice
.include spice/load.spice
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 20meg
cref iref 0 1p
xbias vdd 0 iref vbp vbc bias

* UNIT UNDER TEST
* Its drain is held by vdrain, so its current and output resistance are read at any tail voltage.
xunit vdd vbp vbc drain unit
vdrain drain 0 0.5

* GROUP AND SWITCH PAIR
* Four units into a pair with gp at 0 V and gn at vdd, the on side held at the full-scale
* output of 0.29 V. The tail then shows the headroom left to the units.
xgroup0 vdd vbp vbc tail unit
xgroup1 vdd vbp vbc tail unit
xgroup2 vdd vbp vbc tail unit
xgroup3 vdd vbp vbc tail unit
vgp gp 0 0
vgn gn 0 {vdd}
xpair vdd tail gp gn outp outn switch_pair
voutp outp 0 0.29
voutn outn 0 0

* LOAD
iload 0 load 1m
xload load 0 load

.control
set num_threads=1
* Drain at 0.4 to 0.7 V; the unit current is read at 0.55 V and Rout between 0.5 and 0.6 V
dc vdrain 0.4 0.7 0.05
let unit_ua = i(vdrain)[3] * 1e6
let rout_mohm = (0.6 - 0.5) / (i(vdrain)[2] - i(vdrain)[4]) * 1e-6
let tail_v = v(tail)[0]
let vbp_v = v(vbp)[0]
let vbc_v = v(vbc)[0]
let source_vsd_v = v(vdd)[0] - v(xgroup0.source)[0]
let cascode_vsd_v = v(xgroup0.source)[0] - v(tail)[0]
let load_ohm = v(load)[0] / 1e-3
let iref_pin_ua = 10 + v(iref)[0] / 20
echo "result unit_ua $&unit_ua"
echo "result rout_mohm $&rout_mohm"
echo "result tail_v $&tail_v"
echo "result source_vsd_v $&source_vsd_v"
echo "result cascode_vsd_v $&cascode_vsd_v"
echo "result vbp_v $&vbp_v"
echo "result vbc_v $&vbc_v"
echo "result iref_pin_ua $&iref_pin_ua"
echo "result load_ohm $&load_ohm"
.endc
.end
