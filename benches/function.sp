function
* Codes that set and clear every row, column and LSB line after two discarded periods
.func code(n) {abs(n - 2) < 0.5 ? 0 : abs(n - 3) < 0.5 ? 255 : abs(n - 4) < 0.5 ? 1 : abs(n - 5) < 0.5 ? 2 : abs(n - 6) < 0.5 ? 7 : abs(n - 7) < 0.5 ? 28 : abs(n - 8) < 0.5 ? 32 : abs(n - 9) < 0.5 ? 124 : abs(n - 10) < 0.5 ? 127 : abs(n - 11) < 0.5 ? 128 : abs(n - 12) < 0.5 ? 129 : abs(n - 13) < 0.5 ? 224 : abs(n - 14) < 0.5 ? 254 : abs(n - 15) < 0.5 ? 96 : abs(n - 16) < 0.5 ? 0 : 0}
.include $ROOT/benches/dac_bench.spice
.model logic_cosim d_cosim(simulation="$ROOT/build/logic/boxsteer_cosim.so" delay=350p)

.control
set num_threads=1
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn)
* XSPICE bridges cut trtol to 1 and multiply the time points, so xtrtol restores the analog default
set xtrtol=7

* OPERATING POINT AND INTEGRATION
* Gmin stepping fails on the whole DAC after a minute or more, so Newton starts from the nodesets
* with source stepping behind it. Trapezoidal integration with KLU ran faster than gear and came
* closer to runs at reltol 1e-5. At reltol 3e-4 the ramp and function figures moved under
* 0.001 LSB from tighter runs and the long benches ran a third faster; 1e-3 moved function by
* 0.044 LSB at fast_hot. Settling and glitch keep tighter settings.
option gminsteps=0 klu method=trap reltol=3e-4
tran 1n 362n
set wr_singlescale
set wr_vecnames
wrdata function.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn)
.endc
.end
