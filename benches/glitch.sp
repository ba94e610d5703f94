glitch
* 127 to 128, where unary cell 31 turns on and both LSB cells turn off, then 128 to 129, where the one-unit LSB cell turns on
.func code(n) {n < 4.5 ? 127 : abs(n - 5) < 0.5 ? 128 : 129}
.include $ROOT/benches/dac_bench.spice
.model logic_cosim d_cosim(simulation="$ROOT/build/logic/boxsteer_cosim.so" delay=350p)

.control
set num_threads=1
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn) v(xdac.xarray.tail31)
* XSPICE bridges cut trtol to 1 and multiply the time points, so xtrtol restores the analog default
set xtrtol=7

* OPERATING POINT AND INTEGRATION
* Gmin stepping fails on the whole DAC after a minute or more, so Newton starts from the nodesets
* with source stepping behind it. At reltol 1e-4 the tail excursion read about 3.5 mV low against
* reltol 1e-5 with either integration method, so this bench runs at 1e-5 with trapezoidal
* integration and KLU, which matched gear there and ran faster.
option gminsteps=0 klu method=trap reltol=1e-5
tran 1n 182n
* tail of cell 31, which turns on at 127 to 128
let tail = v(xdac.xarray.tail31)
set wr_singlescale
set wr_vecnames
wrdata glitch.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn) tail
.endc
.end
