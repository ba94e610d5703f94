power
* 32 random codes, drawn once by numpy default_rng(1).integers(0, 256, 32)
.func code(n) {abs(n - 2) < 0.5 ? 121 : abs(n - 3) < 0.5 ? 131 : abs(n - 4) < 0.5 ? 193 : abs(n - 5) < 0.5 ? 243 : abs(n - 6) < 0.5 ? 8 : abs(n - 7) < 0.5 ? 36 : abs(n - 8) < 0.5 ? 210 : abs(n - 9) < 0.5 ? 242 : abs(n - 10) < 0.5 ? 63 : abs(n - 11) < 0.5 ? 79 : abs(n - 12) < 0.5 ? 222 : abs(n - 13) < 0.5 ? 108 : abs(n - 14) < 0.5 ? 69 : abs(n - 15) < 0.5 ? 211 : abs(n - 16) < 0.5 ? 65 : abs(n - 17) < 0.5 ? 104 : abs(n - 18) < 0.5 ? 164 : abs(n - 19) < 0.5 ? 140 : abs(n - 20) < 0.5 ? 21 : abs(n - 21) < 0.5 ? 7 : abs(n - 22) < 0.5 ? 221 : abs(n - 23) < 0.5 ? 192 : abs(n - 24) < 0.5 ? 214 : abs(n - 25) < 0.5 ? 137 : abs(n - 26) < 0.5 ? 209 : abs(n - 27) < 0.5 ? 84 : abs(n - 28) < 0.5 ? 115 : abs(n - 29) < 0.5 ? 201 : abs(n - 30) < 0.5 ? 31 : abs(n - 31) < 0.5 ? 77 : abs(n - 32) < 0.5 ? 31 : abs(n - 33) < 0.5 ? 116 : 0}
.include $ROOT/benches/dac_bench.spice
.model logic_cosim d_cosim(simulation="$ROOT/build/logic/boxsteer_cosim.so" delay=350p)

.control
set num_threads=1
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn) i(vvdd)
* XSPICE bridges cut trtol to 1 and multiply the time points, so xtrtol restores the analog default
set xtrtol=7

* OPERATING POINT AND INTEGRATION
* Gmin stepping fails on the whole DAC after a minute or more, so Newton starts from the nodesets
* with source stepping behind it. Trapezoidal integration with KLU ran faster than gear and came
* closer to runs at reltol 1e-5. At reltol 3e-4 the ramp and function figures moved under
* 0.001 LSB from tighter runs and the long benches ran a third faster; 1e-3 moved function by
* 0.044 LSB at fast_hot. Settling and glitch keep tighter settings.
option gminsteps=0 klu method=trap reltol=3e-4
tran 1n 702n
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn) i(vvdd)
.endc
.end
