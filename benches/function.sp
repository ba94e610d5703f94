function
* Codes that set and clear every row, column and LSB line after two discarded periods
.func code(n) {n == 2 ? 0 : n == 3 ? 255 : n == 4 ? 1 : n == 5 ? 2 : n == 6 ? 3 : n == 7 ? 4 : n == 8 ? 12 : n == 9 ? 28 : n == 10 ? 32 : n == 11 ? 60 : n == 12 ? 64 : n == 13 ? 124 : n == 14 ? 128 : n == 15 ? 192 : n == 16 ? 224 : n == 17 ? 252 : n == 18 ? 253 : n == 19 ? 254 : n == 20 ? 255 : n == 21 ? 127 : n == 22 ? 128 : n == 23 ? 129 : n == 24 ? 96 : n == 25 ? 0 : 0}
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
tran 1n 542n
set wr_singlescale
set wr_vecnames
wrdata function.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn)
.endc
.end
