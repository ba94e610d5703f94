settling
* Code 0 for four periods, then the full-scale step to 255
.func code(n) {n > 5.5 ? 255 : 0}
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
* closer to runs at reltol 1e-5. reltol stays at 1e-4 from the configuration: 3e-4 moved settling
* by 0.08 ns at slow_cold.
option gminsteps=0 klu method=trap
tran 1n 182n
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn)
.endc
.end
