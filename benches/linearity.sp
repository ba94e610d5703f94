linearity
.include $ROOT/spice/array.spice
.include $ROOT/spice/load.spice
* KLU gave the same INL and DNL as the default solver at slow_cold and fast_hot, 8% faster
.options method=gear reltol=1e-4 klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 20meg
cref iref 0 1p

* DAC CORE
xbias vdd 0 iref vbp vbc bias
xarray vdd 0 vbp vbc outp outn gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 gp10 gn10 gp11 gn11 gp12 gn12 gp13 gn13 gp14 gn14 gp15 gn15 gp16 gn16 gp17 gn17 gp18 gn18 gp19 gn19 gp20 gn20 gp21 gn21 gp22 gn22 gp23 gn23 gp24 gn24 gp25 gn25 gp26 gn26 gp27 gn27 gp28 gn28 gp29 gn29 gp30 gn30 gp31 gn31 gp32 gn32 gp33 gn33 gp34 gn34 gp35 gn35 gp36 gn36 gp37 gn37 gp38 gn38 gp39 gn39 gp40 gn40 gp41 gn41 gp42 gn42 gp43 gn43 gp44 gn44 gp45 gn45 gp46 gn46 gp47 gn47 gp48 gn48 gp49 gn49 gp50 gn50 gp51 gn51 gp52 gn52 gp53 gn53 gp54 gn54 gp55 gn55 gp56 gn56 gp57 gn57 gp58 gn58 gp59 gn59 gp60 gn60 gp61 gn61 gp62 gn62 gp63 gn63 gp64 gn64 array
xloadp outp 0 load
xloadn outn 0 load

* STATIC GATE LEVELS
* Each gate sits where its cell's driver leaves it: gp at 0 V and gn at vdd when the cell is on.
* Between two codes the gates move linearly, and the sweep takes eight steps per code, because
* Newton fails on a full-swing gate step and each point then falls back to gmin stepping.
vcode code 0 0

.subckt msb_gates code gp gn k=0
bgp gp 0 v = vdd * min(max(4 * k + 4 - v(code), 0), 1)
bgn gn 0 v = vdd - vdd * min(max(4 * k + 4 - v(code), 0), 1)
.ends

* Gate expressions depend on v(code) alone. Chaining them through other B-source nodes
* made Newton fail at many points again.
.subckt lsb0_gates code gp gn
bgp gp 0 v = vdd * abs(v(code) - 2 * floor(v(code) / 2) - 1)
bgn gn 0 v = vdd - vdd * abs(v(code) - 2 * floor(v(code) / 2) - 1)
.ends

.subckt lsb1_gates code gp gn
bgp gp 0 v = vdd - vdd * min(min(max(v(code) - 4 * floor(v(code) / 4) - 1, 0), 1), 4 - v(code) + 4 * floor(v(code) / 4))
bgn gn 0 v = vdd * min(min(max(v(code) - 4 * floor(v(code) / 4) - 1, 0), 1), 4 - v(code) + 4 * floor(v(code) / 4))
.ends

xgates0 code gp0 gn0 msb_gates k=0
xgates1 code gp1 gn1 msb_gates k=1
xgates2 code gp2 gn2 msb_gates k=2
xgates3 code gp3 gn3 msb_gates k=3
xgates4 code gp4 gn4 msb_gates k=4
xgates5 code gp5 gn5 msb_gates k=5
xgates6 code gp6 gn6 msb_gates k=6
xgates7 code gp7 gn7 msb_gates k=7
xgates8 code gp8 gn8 msb_gates k=8
xgates9 code gp9 gn9 msb_gates k=9
xgates10 code gp10 gn10 msb_gates k=10
xgates11 code gp11 gn11 msb_gates k=11
xgates12 code gp12 gn12 msb_gates k=12
xgates13 code gp13 gn13 msb_gates k=13
xgates14 code gp14 gn14 msb_gates k=14
xgates15 code gp15 gn15 msb_gates k=15
xgates16 code gp16 gn16 msb_gates k=16
xgates17 code gp17 gn17 msb_gates k=17
xgates18 code gp18 gn18 msb_gates k=18
xgates19 code gp19 gn19 msb_gates k=19
xgates20 code gp20 gn20 msb_gates k=20
xgates21 code gp21 gn21 msb_gates k=21
xgates22 code gp22 gn22 msb_gates k=22
xgates23 code gp23 gn23 msb_gates k=23
xgates24 code gp24 gn24 msb_gates k=24
xgates25 code gp25 gn25 msb_gates k=25
xgates26 code gp26 gn26 msb_gates k=26
xgates27 code gp27 gn27 msb_gates k=27
xgates28 code gp28 gn28 msb_gates k=28
xgates29 code gp29 gn29 msb_gates k=29
xgates30 code gp30 gn30 msb_gates k=30
xgates31 code gp31 gn31 msb_gates k=31
xgates32 code gp32 gn32 msb_gates k=32
xgates33 code gp33 gn33 msb_gates k=33
xgates34 code gp34 gn34 msb_gates k=34
xgates35 code gp35 gn35 msb_gates k=35
xgates36 code gp36 gn36 msb_gates k=36
xgates37 code gp37 gn37 msb_gates k=37
xgates38 code gp38 gn38 msb_gates k=38
xgates39 code gp39 gn39 msb_gates k=39
xgates40 code gp40 gn40 msb_gates k=40
xgates41 code gp41 gn41 msb_gates k=41
xgates42 code gp42 gn42 msb_gates k=42
xgates43 code gp43 gn43 msb_gates k=43
xgates44 code gp44 gn44 msb_gates k=44
xgates45 code gp45 gn45 msb_gates k=45
xgates46 code gp46 gn46 msb_gates k=46
xgates47 code gp47 gn47 msb_gates k=47
xgates48 code gp48 gn48 msb_gates k=48
xgates49 code gp49 gn49 msb_gates k=49
xgates50 code gp50 gn50 msb_gates k=50
xgates51 code gp51 gn51 msb_gates k=51
xgates52 code gp52 gn52 msb_gates k=52
xgates53 code gp53 gn53 msb_gates k=53
xgates54 code gp54 gn54 msb_gates k=54
xgates55 code gp55 gn55 msb_gates k=55
xgates56 code gp56 gn56 msb_gates k=56
xgates57 code gp57 gn57 msb_gates k=57
xgates58 code gp58 gn58 msb_gates k=58
xgates59 code gp59 gn59 msb_gates k=59
xgates60 code gp60 gn60 msb_gates k=60
xgates61 code gp61 gn61 msb_gates k=61
xgates62 code gp62 gn62 msb_gates k=62
xgates63 code gp63 gn63 lsb0_gates
xgates64 code gp64 gn64 lsb1_gates

.control
set num_threads=1
dc vcode 0 255 0.125

* CODE POINTS
let sweep_outp = v(outp)
let sweep_outn = v(outn)
set sweep = $curplot
setplot new
let code = vector(256)
let outp = 0 * vector(256)
let outn = 0 * vector(256)
let index = 0
while index < 256
  let point = 8 * index
  let outp[index] = {$sweep}.sweep_outp[$&point]
  let outn[index] = {$sweep}.sweep_outn[$&point]
  let index = index + 1
end
setscale code

set wr_singlescale
set wr_vecnames
wrdata linearity.dat outp outn
.endc
.end
