memory: full-scale step held for sixty periods, bias lines saved
* Code 0 for four periods, the full-scale step to 255 held for 57 periods, then back to 0
.func code(n) {n > 5.5 && n < 62.5 ? 255 : 0}
.include $ROOT/benches/dac_bench.spice
.model logic_cosim d_cosim(simulation="$ROOT/build/logic/boxsteer_cosim.so" delay=350p)

.control
set num_threads=1
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn) v(xdac.vbp) v(xdac.vbc) v(xdac.xarray.tail0) v(xdac.xarray.tail31) v(xdac.xarray.tail64)
* XSPICE bridges cut trtol to 1 and multiply the time points, so xtrtol restores the analog default
set xtrtol=7

* OPERATING POINT AND INTEGRATION
option gminsteps=0 klu method=trap
tran 1n 1342n
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn) v(xdac.vbp) v(xdac.vbc) v(xdac.xarray.tail0) v(xdac.xarray.tail31) v(xdac.xarray.tail64)
.endc
.end
