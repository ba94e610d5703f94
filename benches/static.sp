static
.include $ROOT/spice/array.spice
.include $ROOT/spice/load.spice
.options method=gear reltol=1e-4 klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 20meg
cref iref 0 1p

* DAC CORE
xbias vdd 0 iref vbp vbc bias
xarray vdd 0 vbp vbc outp outn gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 gp10 gn10 gp11 gn11 gp12 gn12 gp13 gn13 gp14 gn14 gp15 gn15 gp16 gn16 gp17 gn17 gp18 gn18 gp19 gn19 gp20 gn20 gp21 gn21 gp22 gn22 gp23 gn23 gp24 gn24 gp25 gn25 gp26 gn26 gp27 gn27 gp28 gn28 gp29 gn29 gp30 gn30 gp31 gn31 gp32 gn32 gp33 gn33 gp34 gn34 gp35 gn35 gp36 gn36 gp37 gn37 gp38 gn38 gp39 gn39 gp40 gn40 gp41 gn41 gp42 gn42 gp43 gn43 gp44 gn44 gp45 gn45 gp46 gn46 gp47 gn47 gp48 gn48 gp49 gn49 gp50 gn50 gp51 gn51 gp52 gn52 gp53 gn53 gp54 gn54 gp55 gn55 gp56 gn56 gp57 gn57 gp58 gn58 gp59 gn59 gp60 gn60 gp61 gn61 gp62 gn62 gp63 gn63 gp64 gn64 array
vloadp outp loadp 0
vloadn outn loadn 0
xloadp loadp 0 load
xloadn loadn 0 load

* OUTPUT HOLDS
* Both outputs sit at the hold voltage through 1 uohm until the code sweep, when the resistors
* are raised to 1e12 ohm, which leaks less than 0.3 pA.
rholdp outp holdp 1u
rholdn outn holdn 1u
vholdp holdp 0 {hold}
vholdn holdn 0 {hold}

* START
.nodeset v(vbp)={vdd - 0.55} v(vbc)={vdd - 0.82}
.nodeset v(xarray.tail0)={1.63 - vdd} v(xarray.tail1)={1.63 - vdd} v(xarray.tail2)={1.63 - vdd} v(xarray.tail3)={1.63 - vdd} v(xarray.tail4)={1.63 - vdd}
.nodeset v(xarray.tail5)={1.63 - vdd} v(xarray.tail6)={1.63 - vdd} v(xarray.tail7)={1.63 - vdd} v(xarray.tail8)={1.63 - vdd} v(xarray.tail9)={1.63 - vdd}
.nodeset v(xarray.tail10)={1.63 - vdd} v(xarray.tail11)={1.63 - vdd} v(xarray.tail12)={1.63 - vdd} v(xarray.tail13)={1.63 - vdd} v(xarray.tail14)={1.63 - vdd}
.nodeset v(xarray.tail15)={1.63 - vdd} v(xarray.tail16)={1.63 - vdd} v(xarray.tail17)={1.63 - vdd} v(xarray.tail18)={1.63 - vdd} v(xarray.tail19)={1.63 - vdd}
.nodeset v(xarray.tail20)={1.63 - vdd} v(xarray.tail21)={1.63 - vdd} v(xarray.tail22)={1.63 - vdd} v(xarray.tail23)={1.63 - vdd} v(xarray.tail24)={1.63 - vdd}
.nodeset v(xarray.tail25)={1.63 - vdd} v(xarray.tail26)={1.63 - vdd} v(xarray.tail27)={1.63 - vdd} v(xarray.tail28)={1.63 - vdd} v(xarray.tail29)={1.63 - vdd}
.nodeset v(xarray.tail30)={1.63 - vdd} v(xarray.tail31)={1.63 - vdd} v(xarray.tail32)={1.63 - vdd} v(xarray.tail33)={1.63 - vdd} v(xarray.tail34)={1.63 - vdd}
.nodeset v(xarray.tail35)={1.63 - vdd} v(xarray.tail36)={1.63 - vdd} v(xarray.tail37)={1.63 - vdd} v(xarray.tail38)={1.63 - vdd} v(xarray.tail39)={1.63 - vdd}
.nodeset v(xarray.tail40)={1.63 - vdd} v(xarray.tail41)={1.63 - vdd} v(xarray.tail42)={1.63 - vdd} v(xarray.tail43)={1.63 - vdd} v(xarray.tail44)={1.63 - vdd}
.nodeset v(xarray.tail45)={1.63 - vdd} v(xarray.tail46)={1.63 - vdd} v(xarray.tail47)={1.63 - vdd} v(xarray.tail48)={1.63 - vdd} v(xarray.tail49)={1.63 - vdd}
.nodeset v(xarray.tail50)={1.63 - vdd} v(xarray.tail51)={1.63 - vdd} v(xarray.tail52)={1.63 - vdd} v(xarray.tail53)={1.63 - vdd} v(xarray.tail54)={1.63 - vdd}
.nodeset v(xarray.tail55)={1.63 - vdd} v(xarray.tail56)={1.63 - vdd} v(xarray.tail57)={1.63 - vdd} v(xarray.tail58)={1.63 - vdd} v(xarray.tail59)={1.63 - vdd}
.nodeset v(xarray.tail60)={1.63 - vdd} v(xarray.tail61)={1.63 - vdd} v(xarray.tail62)={1.63 - vdd} v(xarray.tail63)={1.63 - vdd} v(xarray.tail64)={1.63 - vdd}

* GATES
* vmode 0 puts cell v(select) alone on the p side, 1 every cell, 2 follows v(code).
* A cell changes side in two points: the gate that turns its switch on falls to 0 V while the
* other rises to 0.1 V, then that one rises to vdd, lifted to 0.2 V in the first Newton iteration.
vmode mode 0 0
vselect select 0 0
vcode code 0 0

.subckt msb_gates mode select code gp gn k=0
bgp gp 0 v = v(mode) < 0.5 ? pwl(v(select) - 2 * k, -1e6, vdd, 0, vdd, 1, 0, 2, 0, 3, 0.1, 3.001, 0.1001, 4, vdd, 1e6, vdd)
+ : (v(mode) < 1.5 ? 0 : pwl(v(code) - 8 * k, -1e6, vdd, 6, vdd, 7, 0, 1e6, 0))
bgn gn 0 v = v(mode) < 0.5 ? pwl(v(select) - 2 * k, -1e6, 0, 0, 0, 1, 0.1, 1.001, 0.1001, 2, vdd, 3, 0, 1e6, 0)
+ : (v(mode) < 1.5 ? vdd : pwl(v(code) - 8 * k, -1e6, 0, 6, 0, 7, 0.1, 7.001, 0.1001, 8, vdd, 1e6, vdd))
.ends

.subckt lsb0_gates mode select code gp gn k=63
bgp gp 0 v = v(mode) < 0.5 ? pwl(v(select) - 2 * k, -1e6, vdd, 0, vdd, 1, 0, 2, 0, 3, 0.1, 3.001, 0.1001, 4, vdd, 1e6, vdd)
+ : (v(mode) < 1.5 ? 0 : pwl(v(code) - 4 * floor(v(code) / 4), 0, vdd, 1, 0, 2, 0, 3, 0.1, 3.001, 0.1001, 4, vdd))
bgn gn 0 v = v(mode) < 0.5 ? pwl(v(select) - 2 * k, -1e6, 0, 0, 0, 1, 0.1, 1.001, 0.1001, 2, vdd, 3, 0, 1e6, 0)
+ : (v(mode) < 1.5 ? vdd : pwl(v(code) - 4 * floor(v(code) / 4), 0, 0, 1, 0.1, 1.001, 0.1001, 2, vdd, 3, 0, 4, 0))
.ends

.subckt lsb1_gates mode select code gp gn k=64
bgp gp 0 v = v(mode) < 0.5 ? pwl(v(select) - 2 * k, -1e6, vdd, 0, vdd, 1, 0, 2, 0, 3, 0.1, 3.001, 0.1001, 4, vdd, 1e6, vdd)
+ : (v(mode) < 1.5 ? 0 : pwl(v(code) - 8 * floor(v(code) / 8), 0, vdd, 2, vdd, 3, 0, 6, 0, 7, 0.1, 7.001, 0.1001, 8, vdd))
bgn gn 0 v = v(mode) < 0.5 ? pwl(v(select) - 2 * k, -1e6, 0, 0, 0, 1, 0.1, 1.001, 0.1001, 2, vdd, 3, 0, 1e6, 0)
+ : (v(mode) < 1.5 ? vdd : pwl(v(code) - 8 * floor(v(code) / 8), 0, 0, 2, 0, 3, 0.1, 3.001, 0.1001, 4, vdd, 6, vdd, 7, 0, 8, 0))
.ends

xgates0 mode select code gp0 gn0 msb_gates k=0
xgates1 mode select code gp1 gn1 msb_gates k=1
xgates2 mode select code gp2 gn2 msb_gates k=2
xgates3 mode select code gp3 gn3 msb_gates k=3
xgates4 mode select code gp4 gn4 msb_gates k=4
xgates5 mode select code gp5 gn5 msb_gates k=5
xgates6 mode select code gp6 gn6 msb_gates k=6
xgates7 mode select code gp7 gn7 msb_gates k=7
xgates8 mode select code gp8 gn8 msb_gates k=8
xgates9 mode select code gp9 gn9 msb_gates k=9
xgates10 mode select code gp10 gn10 msb_gates k=10
xgates11 mode select code gp11 gn11 msb_gates k=11
xgates12 mode select code gp12 gn12 msb_gates k=12
xgates13 mode select code gp13 gn13 msb_gates k=13
xgates14 mode select code gp14 gn14 msb_gates k=14
xgates15 mode select code gp15 gn15 msb_gates k=15
xgates16 mode select code gp16 gn16 msb_gates k=16
xgates17 mode select code gp17 gn17 msb_gates k=17
xgates18 mode select code gp18 gn18 msb_gates k=18
xgates19 mode select code gp19 gn19 msb_gates k=19
xgates20 mode select code gp20 gn20 msb_gates k=20
xgates21 mode select code gp21 gn21 msb_gates k=21
xgates22 mode select code gp22 gn22 msb_gates k=22
xgates23 mode select code gp23 gn23 msb_gates k=23
xgates24 mode select code gp24 gn24 msb_gates k=24
xgates25 mode select code gp25 gn25 msb_gates k=25
xgates26 mode select code gp26 gn26 msb_gates k=26
xgates27 mode select code gp27 gn27 msb_gates k=27
xgates28 mode select code gp28 gn28 msb_gates k=28
xgates29 mode select code gp29 gn29 msb_gates k=29
xgates30 mode select code gp30 gn30 msb_gates k=30
xgates31 mode select code gp31 gn31 msb_gates k=31
xgates32 mode select code gp32 gn32 msb_gates k=32
xgates33 mode select code gp33 gn33 msb_gates k=33
xgates34 mode select code gp34 gn34 msb_gates k=34
xgates35 mode select code gp35 gn35 msb_gates k=35
xgates36 mode select code gp36 gn36 msb_gates k=36
xgates37 mode select code gp37 gn37 msb_gates k=37
xgates38 mode select code gp38 gn38 msb_gates k=38
xgates39 mode select code gp39 gn39 msb_gates k=39
xgates40 mode select code gp40 gn40 msb_gates k=40
xgates41 mode select code gp41 gn41 msb_gates k=41
xgates42 mode select code gp42 gn42 msb_gates k=42
xgates43 mode select code gp43 gn43 msb_gates k=43
xgates44 mode select code gp44 gn44 msb_gates k=44
xgates45 mode select code gp45 gn45 msb_gates k=45
xgates46 mode select code gp46 gn46 msb_gates k=46
xgates47 mode select code gp47 gn47 msb_gates k=47
xgates48 mode select code gp48 gn48 msb_gates k=48
xgates49 mode select code gp49 gn49 msb_gates k=49
xgates50 mode select code gp50 gn50 msb_gates k=50
xgates51 mode select code gp51 gn51 msb_gates k=51
xgates52 mode select code gp52 gn52 msb_gates k=52
xgates53 mode select code gp53 gn53 msb_gates k=53
xgates54 mode select code gp54 gn54 msb_gates k=54
xgates55 mode select code gp55 gn55 msb_gates k=55
xgates56 mode select code gp56 gn56 msb_gates k=56
xgates57 mode select code gp57 gn57 msb_gates k=57
xgates58 mode select code gp58 gn58 msb_gates k=58
xgates59 mode select code gp59 gn59 msb_gates k=59
xgates60 mode select code gp60 gn60 msb_gates k=60
xgates61 mode select code gp61 gn61 msb_gates k=61
xgates62 mode select code gp62 gn62 msb_gates k=62
xgates63 mode select code gp63 gn63 lsb0_gates k=63
xgates64 mode select code gp64 gn64 lsb1_gates k=64

.control
set num_threads=1
save v(outp) v(outn) v(holdp) v(holdn) i(vholdp) i(vholdn) i(vloadp) i(vloadn)

* CELL CURRENTS
dc vselect 0 130 1
let array_p = i(vholdp) + i(vloadp)
let hold_error = vecmax(abs(v(outp) - v(holdp))) + vecmax(abs(v(outn) - v(holdn)))
set cell_plot = $curplot

* OUTPUT CONDUCTANCE
alter vmode dc = 1
dc vholdp 0 0.3 0.05
let array_p = i(vholdp) + i(vloadp)
let load_p = i(vloadp)
let node_p = v(outp)
set conductance_plot = $curplot

* LOADS
dc vholdn 0 0.3 0.05
let load_n = i(vloadn)
set load_plot = $curplot

* CODE SWEEP
* The linearity bench computes the codes from the three sweeps above and runs without it.
set sweep_codes = 1
if $sweep_codes
  alter rholdp = 1e12
  alter rholdn = 1e12
  alter vmode dc = 2
  dc vcode 0 510 1
  let sweep_outp = v(outp)
  let sweep_outn = v(outn)
  set code_plot = $curplot
end

* CHECKS
let points = length({$cell_plot}.array_p)
if points <> 131
  echo "Error: the cell selection sweep ended after $&points of 131 points"
end
let points = length({$conductance_plot}.array_p)
if points <> 7
  echo "Error: the conductance sweep ended after $&points of 7 points"
end
let points = length({$load_plot}.load_n)
if points <> 7
  echo "Error: the load sweep ended after $&points of 7 points"
end
if $sweep_codes
  let points = length({$code_plot}.sweep_outp)
  if points <> 511
    echo "Error: the code sweep ended after $&points of 511 points"
  end
end
let held = {$cell_plot}.hold_error
if held > 1e-5
  echo "Error: the holds let the outputs move by $&held V"
end

* RECORDS
set wr_singlescale
set wr_vecnames

setplot new
let cell = vector(66) - 1
let i_p = 0 * vector(66)
let index = 0
while index < 66
  let point = 2 * index
  let i_p[index] = {$cell_plot}.array_p[$&point]
  let index = index + 1
end
setscale cell
wrdata cells.dat i_p

setplot new
let v = {$conductance_plot}.node_p
let i_total = {$conductance_plot}.array_p
setscale v
wrdata conductance.dat i_total

setplot new
let v = {$conductance_plot}.node_p
let i_p_load = {$conductance_plot}.load_p
let i_n_load = {$load_plot}.load_n
setscale v
wrdata loads.dat i_p_load i_n_load

if $sweep_codes
  setplot new
  let code = vector(256)
  let outp = 0 * vector(256)
  let outn = 0 * vector(256)
  let index = 0
  while index < 256
    let point = 2 * index
    let outp[index] = {$code_plot}.sweep_outp[$&point]
    let outn[index] = {$code_plot}.sweep_outn[$&point]
    let index = index + 1
  end
  setscale code
  wrdata codes.dat outp outn
end

.endc
.end
