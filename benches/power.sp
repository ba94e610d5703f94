power
* 32 random codes, drawn once by numpy default_rng(1).integers(0, 256, 32)
.func code(n) {n == 2 ? 121 : n == 3 ? 131 : n == 4 ? 193 : n == 5 ? 243 : n == 6 ? 8 : n == 7 ? 36 : n == 8 ? 210 : n == 9 ? 242 : n == 10 ? 63 : n == 11 ? 79 : n == 12 ? 222 : n == 13 ? 108 : n == 14 ? 69 : n == 15 ? 211 : n == 16 ? 65 : n == 17 ? 104 : n == 18 ? 164 : n == 19 ? 140 : n == 20 ? 21 : n == 21 ? 7 : n == 22 ? 221 : n == 23 ? 192 : n == 24 ? 214 : n == 25 ? 137 : n == 26 ? 209 : n == 27 ? 84 : n == 28 ? 115 : n == 29 ? 201 : n == 30 ? 31 : n == 31 ? 77 : n == 32 ? 31 : n == 33 ? 116 : 0}
.include $ROOT/benches/dac_bench.spice
.model logic_cosim d_cosim(simulation="$ROOT/build/logic/boxsteer_cosim.so" delay=350p)

.control
set num_threads=1
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn) i(vvdd)
* XSPICE bridges cut trtol to 1 and multiply the time points; xtrtol keeps the analog default
set xtrtol=7
* Gmin stepping fails on the whole DAC after a minute or more; source stepping finds the
* operating point directly. The cell latches start from it in no defined state.
option gminsteps=0
tran 1n 702n
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn) i(vvdd)
.endc
.end
