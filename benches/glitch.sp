glitch
* 127 to 128, where unary cell 31 turns on and both LSB cells turn off, then 128 to 129, where the one-unit LSB cell turns on
.func code(n) {n < 4.5 ? 127 : abs(n - 5) < 0.5 ? 128 : 129}
.include $ROOT/benches/dac_bench.spice
.model logic_cosim d_cosim(simulation="$ROOT/build/logic/boxsteer_cosim.so" delay=350p)

.control
set num_threads=1
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn) v(xdac.xarray.tail31)
* XSPICE bridges cut trtol to 1 and multiply the time points; xtrtol keeps the analog default
set xtrtol=7
* Gmin stepping fails on the whole DAC after a minute or more; source stepping finds the
* operating point directly. The cell latches start from it in no defined state.
option gminsteps=0
tran 1n 182n
* tail of cell 31, which turns on at 127 to 128
let tail = v(xdac.xarray.tail31)
set wr_singlescale
set wr_vecnames
wrdata glitch.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn) tail
.endc
.end
