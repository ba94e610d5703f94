settling
* Code 0 for four periods, then the full-scale step to 255
.func code(n) {n > 5.5 ? 255 : 0}
.include $ROOT/benches/dac_bench.spice
.model logic_cosim d_cosim(simulation="$ROOT/build/logic/boxsteer_cosim.so" delay=350p)

.control
set num_threads=1
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn)
* XSPICE bridges cut trtol to 1 and multiply the time points; xtrtol keeps the analog default
set xtrtol=7
* Gmin stepping fails on the whole DAC after a minute or more; source stepping finds the
* operating point directly. The cell latches start from it in no defined state.
option gminsteps=0
tran 1n 182n
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn)
.endc
.end
