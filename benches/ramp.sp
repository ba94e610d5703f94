ramp
* Codes 0 and 255, then the 64 codes of one segment, after two discarded periods
.func code(n) {abs(n - 3) < 0.5 ? 255 : n > 3.5 && n < 67.5 ? 64 * (segment - 1) + floor(n + 0.5) - 4 : 0}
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
tran 1n 1382n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn)
.endc
.end
