settling with the decoder lines from sources
* Code 0 for four periods, then the full-scale step to 255
.func code(n) {n > 5.5 ? 255 : 0}
.include $ROOT/benches/row_bench.spice

.control
set num_threads=1
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn)
set xtrtol=7
option gminsteps=0 klu method=trap
tran 1n 182n
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(outp) v(outn)
.endc
.end
