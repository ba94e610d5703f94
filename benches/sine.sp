sine
* 32 samples of a full-scale tone in bin 3, after two discarded periods
.func code(n) {n == 2 ? 128 : n == 3 ? 198 : n == 4 ? 245 : n == 5 ? 253 : n == 6 ? 218 : n == 7 ? 152 : n == 8 ? 79 : n == 9 ? 21 : n == 10 ? 0 : n == 11 ? 21 : n == 12 ? 79 : n == 13 ? 152 : n == 14 ? 218 : n == 15 ? 253 : n == 16 ? 245 : n == 17 ? 198 : n == 18 ? 128 : n == 19 ? 57 : n == 20 ? 10 : n == 21 ? 2 : n == 22 ? 37 : n == 23 ? 103 : n == 24 ? 176 : n == 25 ? 234 : n == 26 ? 255 : n == 27 ? 234 : n == 28 ? 176 : n == 29 ? 103 : n == 30 ? 37 : n == 31 ? 2 : n == 32 ? 10 : n == 33 ? 57 : 0}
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
tran 1n 702n
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn)
.endc
.end
