bias10, 64 lone unit10 sources, one MSB group of sixteen and its switch pair, DC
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
xbias vdd 0 iref vbp vbc bias10

* UNIT UNDER TEST
* Its drain is held by vdrain, so its current and output resistance are read at any tail voltage.
xunit vdd vbp vbc drain unit10
vdrain drain 0 0.5

* SAMPLE OF UNITS
* With the kit's mismatch library each draws its own devices, so their spread is sigma(I)/I.
xsample0 vdd vbp vbc sample0 unit10
vsample0 sample0 0 0.5
xsample1 vdd vbp vbc sample1 unit10
vsample1 sample1 0 0.5
xsample2 vdd vbp vbc sample2 unit10
vsample2 sample2 0 0.5
xsample3 vdd vbp vbc sample3 unit10
vsample3 sample3 0 0.5
xsample4 vdd vbp vbc sample4 unit10
vsample4 sample4 0 0.5
xsample5 vdd vbp vbc sample5 unit10
vsample5 sample5 0 0.5
xsample6 vdd vbp vbc sample6 unit10
vsample6 sample6 0 0.5
xsample7 vdd vbp vbc sample7 unit10
vsample7 sample7 0 0.5
xsample8 vdd vbp vbc sample8 unit10
vsample8 sample8 0 0.5
xsample9 vdd vbp vbc sample9 unit10
vsample9 sample9 0 0.5
xsample10 vdd vbp vbc sample10 unit10
vsample10 sample10 0 0.5
xsample11 vdd vbp vbc sample11 unit10
vsample11 sample11 0 0.5
xsample12 vdd vbp vbc sample12 unit10
vsample12 sample12 0 0.5
xsample13 vdd vbp vbc sample13 unit10
vsample13 sample13 0 0.5
xsample14 vdd vbp vbc sample14 unit10
vsample14 sample14 0 0.5
xsample15 vdd vbp vbc sample15 unit10
vsample15 sample15 0 0.5
xsample16 vdd vbp vbc sample16 unit10
vsample16 sample16 0 0.5
xsample17 vdd vbp vbc sample17 unit10
vsample17 sample17 0 0.5
xsample18 vdd vbp vbc sample18 unit10
vsample18 sample18 0 0.5
xsample19 vdd vbp vbc sample19 unit10
vsample19 sample19 0 0.5
xsample20 vdd vbp vbc sample20 unit10
vsample20 sample20 0 0.5
xsample21 vdd vbp vbc sample21 unit10
vsample21 sample21 0 0.5
xsample22 vdd vbp vbc sample22 unit10
vsample22 sample22 0 0.5
xsample23 vdd vbp vbc sample23 unit10
vsample23 sample23 0 0.5
xsample24 vdd vbp vbc sample24 unit10
vsample24 sample24 0 0.5
xsample25 vdd vbp vbc sample25 unit10
vsample25 sample25 0 0.5
xsample26 vdd vbp vbc sample26 unit10
vsample26 sample26 0 0.5
xsample27 vdd vbp vbc sample27 unit10
vsample27 sample27 0 0.5
xsample28 vdd vbp vbc sample28 unit10
vsample28 sample28 0 0.5
xsample29 vdd vbp vbc sample29 unit10
vsample29 sample29 0 0.5
xsample30 vdd vbp vbc sample30 unit10
vsample30 sample30 0 0.5
xsample31 vdd vbp vbc sample31 unit10
vsample31 sample31 0 0.5
xsample32 vdd vbp vbc sample32 unit10
vsample32 sample32 0 0.5
xsample33 vdd vbp vbc sample33 unit10
vsample33 sample33 0 0.5
xsample34 vdd vbp vbc sample34 unit10
vsample34 sample34 0 0.5
xsample35 vdd vbp vbc sample35 unit10
vsample35 sample35 0 0.5
xsample36 vdd vbp vbc sample36 unit10
vsample36 sample36 0 0.5
xsample37 vdd vbp vbc sample37 unit10
vsample37 sample37 0 0.5
xsample38 vdd vbp vbc sample38 unit10
vsample38 sample38 0 0.5
xsample39 vdd vbp vbc sample39 unit10
vsample39 sample39 0 0.5
xsample40 vdd vbp vbc sample40 unit10
vsample40 sample40 0 0.5
xsample41 vdd vbp vbc sample41 unit10
vsample41 sample41 0 0.5
xsample42 vdd vbp vbc sample42 unit10
vsample42 sample42 0 0.5
xsample43 vdd vbp vbc sample43 unit10
vsample43 sample43 0 0.5
xsample44 vdd vbp vbc sample44 unit10
vsample44 sample44 0 0.5
xsample45 vdd vbp vbc sample45 unit10
vsample45 sample45 0 0.5
xsample46 vdd vbp vbc sample46 unit10
vsample46 sample46 0 0.5
xsample47 vdd vbp vbc sample47 unit10
vsample47 sample47 0 0.5
xsample48 vdd vbp vbc sample48 unit10
vsample48 sample48 0 0.5
xsample49 vdd vbp vbc sample49 unit10
vsample49 sample49 0 0.5
xsample50 vdd vbp vbc sample50 unit10
vsample50 sample50 0 0.5
xsample51 vdd vbp vbc sample51 unit10
vsample51 sample51 0 0.5
xsample52 vdd vbp vbc sample52 unit10
vsample52 sample52 0 0.5
xsample53 vdd vbp vbc sample53 unit10
vsample53 sample53 0 0.5
xsample54 vdd vbp vbc sample54 unit10
vsample54 sample54 0 0.5
xsample55 vdd vbp vbc sample55 unit10
vsample55 sample55 0 0.5
xsample56 vdd vbp vbc sample56 unit10
vsample56 sample56 0 0.5
xsample57 vdd vbp vbc sample57 unit10
vsample57 sample57 0 0.5
xsample58 vdd vbp vbc sample58 unit10
vsample58 sample58 0 0.5
xsample59 vdd vbp vbc sample59 unit10
vsample59 sample59 0 0.5
xsample60 vdd vbp vbc sample60 unit10
vsample60 sample60 0 0.5
xsample61 vdd vbp vbc sample61 unit10
vsample61 sample61 0 0.5
xsample62 vdd vbp vbc sample62 unit10
vsample62 sample62 0 0.5
xsample63 vdd vbp vbc sample63 unit10
vsample63 sample63 0 0.5

* GROUP AND SWITCH PAIR
xgroup0 vdd vbp vbc tail unit10
xgroup1 vdd vbp vbc tail unit10
xgroup2 vdd vbp vbc tail unit10
xgroup3 vdd vbp vbc tail unit10
xgroup4 vdd vbp vbc tail unit10
xgroup5 vdd vbp vbc tail unit10
xgroup6 vdd vbp vbc tail unit10
xgroup7 vdd vbp vbc tail unit10
xgroup8 vdd vbp vbc tail unit10
xgroup9 vdd vbp vbc tail unit10
xgroup10 vdd vbp vbc tail unit10
xgroup11 vdd vbp vbc tail unit10
xgroup12 vdd vbp vbc tail unit10
xgroup13 vdd vbp vbc tail unit10
xgroup14 vdd vbp vbc tail unit10
xgroup15 vdd vbp vbc tail unit10
vgp gp 0 0
vgn gn 0 {vdd}
xpair vdd tail gp gn outp outn switch_pair
voutp outp 0 0.29
voutn outn 0 0

.control
set num_threads=1
dc vdrain 0.4 0.7 0.05
let unit_ua = i(vdrain)[3] * 1e6
let rout_mohm = (0.6 - 0.5) / (i(vdrain)[2] - i(vdrain)[4]) * 1e-6
let tail_v = v(tail)[0]
let vbp_v = v(vbp)[0]
let vbc_v = v(vbc)[0]
let source_vsd_v = v(vdd)[0] - v(xgroup0.source)[0]
let cascode_vsd_v = v(xgroup0.source)[0] - v(tail)[0]
let total = 0
let square = 0
let total = total + i(vsample0)[2]
let square = square + i(vsample0)[2] * i(vsample0)[2]
let total = total + i(vsample1)[2]
let square = square + i(vsample1)[2] * i(vsample1)[2]
let total = total + i(vsample2)[2]
let square = square + i(vsample2)[2] * i(vsample2)[2]
let total = total + i(vsample3)[2]
let square = square + i(vsample3)[2] * i(vsample3)[2]
let total = total + i(vsample4)[2]
let square = square + i(vsample4)[2] * i(vsample4)[2]
let total = total + i(vsample5)[2]
let square = square + i(vsample5)[2] * i(vsample5)[2]
let total = total + i(vsample6)[2]
let square = square + i(vsample6)[2] * i(vsample6)[2]
let total = total + i(vsample7)[2]
let square = square + i(vsample7)[2] * i(vsample7)[2]
let total = total + i(vsample8)[2]
let square = square + i(vsample8)[2] * i(vsample8)[2]
let total = total + i(vsample9)[2]
let square = square + i(vsample9)[2] * i(vsample9)[2]
let total = total + i(vsample10)[2]
let square = square + i(vsample10)[2] * i(vsample10)[2]
let total = total + i(vsample11)[2]
let square = square + i(vsample11)[2] * i(vsample11)[2]
let total = total + i(vsample12)[2]
let square = square + i(vsample12)[2] * i(vsample12)[2]
let total = total + i(vsample13)[2]
let square = square + i(vsample13)[2] * i(vsample13)[2]
let total = total + i(vsample14)[2]
let square = square + i(vsample14)[2] * i(vsample14)[2]
let total = total + i(vsample15)[2]
let square = square + i(vsample15)[2] * i(vsample15)[2]
let total = total + i(vsample16)[2]
let square = square + i(vsample16)[2] * i(vsample16)[2]
let total = total + i(vsample17)[2]
let square = square + i(vsample17)[2] * i(vsample17)[2]
let total = total + i(vsample18)[2]
let square = square + i(vsample18)[2] * i(vsample18)[2]
let total = total + i(vsample19)[2]
let square = square + i(vsample19)[2] * i(vsample19)[2]
let total = total + i(vsample20)[2]
let square = square + i(vsample20)[2] * i(vsample20)[2]
let total = total + i(vsample21)[2]
let square = square + i(vsample21)[2] * i(vsample21)[2]
let total = total + i(vsample22)[2]
let square = square + i(vsample22)[2] * i(vsample22)[2]
let total = total + i(vsample23)[2]
let square = square + i(vsample23)[2] * i(vsample23)[2]
let total = total + i(vsample24)[2]
let square = square + i(vsample24)[2] * i(vsample24)[2]
let total = total + i(vsample25)[2]
let square = square + i(vsample25)[2] * i(vsample25)[2]
let total = total + i(vsample26)[2]
let square = square + i(vsample26)[2] * i(vsample26)[2]
let total = total + i(vsample27)[2]
let square = square + i(vsample27)[2] * i(vsample27)[2]
let total = total + i(vsample28)[2]
let square = square + i(vsample28)[2] * i(vsample28)[2]
let total = total + i(vsample29)[2]
let square = square + i(vsample29)[2] * i(vsample29)[2]
let total = total + i(vsample30)[2]
let square = square + i(vsample30)[2] * i(vsample30)[2]
let total = total + i(vsample31)[2]
let square = square + i(vsample31)[2] * i(vsample31)[2]
let total = total + i(vsample32)[2]
let square = square + i(vsample32)[2] * i(vsample32)[2]
let total = total + i(vsample33)[2]
let square = square + i(vsample33)[2] * i(vsample33)[2]
let total = total + i(vsample34)[2]
let square = square + i(vsample34)[2] * i(vsample34)[2]
let total = total + i(vsample35)[2]
let square = square + i(vsample35)[2] * i(vsample35)[2]
let total = total + i(vsample36)[2]
let square = square + i(vsample36)[2] * i(vsample36)[2]
let total = total + i(vsample37)[2]
let square = square + i(vsample37)[2] * i(vsample37)[2]
let total = total + i(vsample38)[2]
let square = square + i(vsample38)[2] * i(vsample38)[2]
let total = total + i(vsample39)[2]
let square = square + i(vsample39)[2] * i(vsample39)[2]
let total = total + i(vsample40)[2]
let square = square + i(vsample40)[2] * i(vsample40)[2]
let total = total + i(vsample41)[2]
let square = square + i(vsample41)[2] * i(vsample41)[2]
let total = total + i(vsample42)[2]
let square = square + i(vsample42)[2] * i(vsample42)[2]
let total = total + i(vsample43)[2]
let square = square + i(vsample43)[2] * i(vsample43)[2]
let total = total + i(vsample44)[2]
let square = square + i(vsample44)[2] * i(vsample44)[2]
let total = total + i(vsample45)[2]
let square = square + i(vsample45)[2] * i(vsample45)[2]
let total = total + i(vsample46)[2]
let square = square + i(vsample46)[2] * i(vsample46)[2]
let total = total + i(vsample47)[2]
let square = square + i(vsample47)[2] * i(vsample47)[2]
let total = total + i(vsample48)[2]
let square = square + i(vsample48)[2] * i(vsample48)[2]
let total = total + i(vsample49)[2]
let square = square + i(vsample49)[2] * i(vsample49)[2]
let total = total + i(vsample50)[2]
let square = square + i(vsample50)[2] * i(vsample50)[2]
let total = total + i(vsample51)[2]
let square = square + i(vsample51)[2] * i(vsample51)[2]
let total = total + i(vsample52)[2]
let square = square + i(vsample52)[2] * i(vsample52)[2]
let total = total + i(vsample53)[2]
let square = square + i(vsample53)[2] * i(vsample53)[2]
let total = total + i(vsample54)[2]
let square = square + i(vsample54)[2] * i(vsample54)[2]
let total = total + i(vsample55)[2]
let square = square + i(vsample55)[2] * i(vsample55)[2]
let total = total + i(vsample56)[2]
let square = square + i(vsample56)[2] * i(vsample56)[2]
let total = total + i(vsample57)[2]
let square = square + i(vsample57)[2] * i(vsample57)[2]
let total = total + i(vsample58)[2]
let square = square + i(vsample58)[2] * i(vsample58)[2]
let total = total + i(vsample59)[2]
let square = square + i(vsample59)[2] * i(vsample59)[2]
let total = total + i(vsample60)[2]
let square = square + i(vsample60)[2] * i(vsample60)[2]
let total = total + i(vsample61)[2]
let square = square + i(vsample61)[2] * i(vsample61)[2]
let total = total + i(vsample62)[2]
let square = square + i(vsample62)[2] * i(vsample62)[2]
let total = total + i(vsample63)[2]
let square = square + i(vsample63)[2] * i(vsample63)[2]
let mean_ua = total / 64 * 1e6
let sigma_pct = sqrt(square / 64 - (total / 64) ^ 2) / (total / 64) * 100
echo "result sample_mean_ua $&mean_ua"
echo "result sample_sigma_pct $&sigma_pct"
echo "result unit_ua $&unit_ua"
echo "result rout_mohm $&rout_mohm"
echo "result tail_v $&tail_v"
echo "result source_vsd_v $&source_vsd_v"
echo "result cascode_vsd_v $&cascode_vsd_v"
echo "result vbp_v $&vbp_v"
echo "result vbc_v $&vbc_v"
.endc
.end
