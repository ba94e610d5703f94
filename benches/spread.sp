update-edge-to-gate spread of the cell row
* Code 0, then 255 for two periods, then 0 again: every cell switches on at 140 ns and off at
* 180 ns, the update edges.
.func code(n) {n > 5.5 && n < 7.5 ? 255 : 0}
.include $ROOT/benches/row_bench.spice

.control
set num_threads=1
save v(clk) v(xdac.gp0_edge) v(xdac.gn0_edge) v(xdac.gp1_edge) v(xdac.gn1_edge) v(xdac.gp2_edge)
+ v(xdac.gn2_edge) v(xdac.gp3_edge) v(xdac.gn3_edge) v(xdac.gp4_edge) v(xdac.gn4_edge)
+ v(xdac.gp5_edge) v(xdac.gn5_edge) v(xdac.gp6_edge) v(xdac.gn6_edge) v(xdac.gp7_edge)
+ v(xdac.gn7_edge) v(xdac.gp8_edge) v(xdac.gn8_edge) v(xdac.gp9_edge) v(xdac.gn9_edge)
+ v(xdac.gp10_edge) v(xdac.gn10_edge) v(xdac.gp11_edge) v(xdac.gn11_edge) v(xdac.gp12_edge)
+ v(xdac.gn12_edge) v(xdac.gp13_edge) v(xdac.gn13_edge) v(xdac.gp14_edge) v(xdac.gn14_edge)
+ v(xdac.gp15_edge) v(xdac.gn15_edge) v(xdac.gp16_edge) v(xdac.gn16_edge) v(xdac.gp17_edge)
+ v(xdac.gn17_edge) v(xdac.gp18_edge) v(xdac.gn18_edge) v(xdac.gp19_edge) v(xdac.gn19_edge)
+ v(xdac.gp20_edge) v(xdac.gn20_edge) v(xdac.gp21_edge) v(xdac.gn21_edge) v(xdac.gp22_edge)
+ v(xdac.gn22_edge) v(xdac.gp23_edge) v(xdac.gn23_edge) v(xdac.gp24_edge) v(xdac.gn24_edge)
+ v(xdac.gp25_edge) v(xdac.gn25_edge) v(xdac.gp26_edge) v(xdac.gn26_edge) v(xdac.gp27_edge)
+ v(xdac.gn27_edge) v(xdac.gp28_edge) v(xdac.gn28_edge) v(xdac.gp29_edge) v(xdac.gn29_edge)
+ v(xdac.gp30_edge) v(xdac.gn30_edge) v(xdac.gp31_edge) v(xdac.gn31_edge) v(xdac.gp32_edge)
+ v(xdac.gn32_edge) v(xdac.gp33_edge) v(xdac.gn33_edge) v(xdac.gp34_edge) v(xdac.gn34_edge)
+ v(xdac.gp35_edge) v(xdac.gn35_edge) v(xdac.gp36_edge) v(xdac.gn36_edge) v(xdac.gp37_edge)
+ v(xdac.gn37_edge) v(xdac.gp38_edge) v(xdac.gn38_edge) v(xdac.gp39_edge) v(xdac.gn39_edge)
+ v(xdac.gp40_edge) v(xdac.gn40_edge) v(xdac.gp41_edge) v(xdac.gn41_edge) v(xdac.gp42_edge)
+ v(xdac.gn42_edge) v(xdac.gp43_edge) v(xdac.gn43_edge) v(xdac.gp44_edge) v(xdac.gn44_edge)
+ v(xdac.gp45_edge) v(xdac.gn45_edge) v(xdac.gp46_edge) v(xdac.gn46_edge) v(xdac.gp47_edge)
+ v(xdac.gn47_edge) v(xdac.gp48_edge) v(xdac.gn48_edge) v(xdac.gp49_edge) v(xdac.gn49_edge)
+ v(xdac.gp50_edge) v(xdac.gn50_edge) v(xdac.gp51_edge) v(xdac.gn51_edge) v(xdac.gp52_edge)
+ v(xdac.gn52_edge) v(xdac.gp53_edge) v(xdac.gn53_edge) v(xdac.gp54_edge) v(xdac.gn54_edge)
+ v(xdac.gp55_edge) v(xdac.gn55_edge) v(xdac.gp56_edge) v(xdac.gn56_edge) v(xdac.gp57_edge)
+ v(xdac.gn57_edge) v(xdac.gp58_edge) v(xdac.gn58_edge) v(xdac.gp59_edge) v(xdac.gn59_edge)
+ v(xdac.gp60_edge) v(xdac.gn60_edge) v(xdac.gp61_edge) v(xdac.gn61_edge) v(xdac.gp62_edge)
+ v(xdac.gn62_edge) v(xdac.gp63_edge) v(xdac.gn63_edge) v(xdac.gp64_edge) v(xdac.gn64_edge)
option gminsteps=0 klu method=trap
tran 1n 195n
set wr_singlescale
set wr_vecnames
wrdata spread.dat v(clk) v(xdac.gp0_edge) v(xdac.gn0_edge) v(xdac.gp1_edge) v(xdac.gn1_edge) v(xdac.gp2_edge)
+ v(xdac.gn2_edge) v(xdac.gp3_edge) v(xdac.gn3_edge) v(xdac.gp4_edge) v(xdac.gn4_edge)
+ v(xdac.gp5_edge) v(xdac.gn5_edge) v(xdac.gp6_edge) v(xdac.gn6_edge) v(xdac.gp7_edge)
+ v(xdac.gn7_edge) v(xdac.gp8_edge) v(xdac.gn8_edge) v(xdac.gp9_edge) v(xdac.gn9_edge)
+ v(xdac.gp10_edge) v(xdac.gn10_edge) v(xdac.gp11_edge) v(xdac.gn11_edge) v(xdac.gp12_edge)
+ v(xdac.gn12_edge) v(xdac.gp13_edge) v(xdac.gn13_edge) v(xdac.gp14_edge) v(xdac.gn14_edge)
+ v(xdac.gp15_edge) v(xdac.gn15_edge) v(xdac.gp16_edge) v(xdac.gn16_edge) v(xdac.gp17_edge)
+ v(xdac.gn17_edge) v(xdac.gp18_edge) v(xdac.gn18_edge) v(xdac.gp19_edge) v(xdac.gn19_edge)
+ v(xdac.gp20_edge) v(xdac.gn20_edge) v(xdac.gp21_edge) v(xdac.gn21_edge) v(xdac.gp22_edge)
+ v(xdac.gn22_edge) v(xdac.gp23_edge) v(xdac.gn23_edge) v(xdac.gp24_edge) v(xdac.gn24_edge)
+ v(xdac.gp25_edge) v(xdac.gn25_edge) v(xdac.gp26_edge) v(xdac.gn26_edge) v(xdac.gp27_edge)
+ v(xdac.gn27_edge) v(xdac.gp28_edge) v(xdac.gn28_edge) v(xdac.gp29_edge) v(xdac.gn29_edge)
+ v(xdac.gp30_edge) v(xdac.gn30_edge) v(xdac.gp31_edge) v(xdac.gn31_edge) v(xdac.gp32_edge)
+ v(xdac.gn32_edge) v(xdac.gp33_edge) v(xdac.gn33_edge) v(xdac.gp34_edge) v(xdac.gn34_edge)
+ v(xdac.gp35_edge) v(xdac.gn35_edge) v(xdac.gp36_edge) v(xdac.gn36_edge) v(xdac.gp37_edge)
+ v(xdac.gn37_edge) v(xdac.gp38_edge) v(xdac.gn38_edge) v(xdac.gp39_edge) v(xdac.gn39_edge)
+ v(xdac.gp40_edge) v(xdac.gn40_edge) v(xdac.gp41_edge) v(xdac.gn41_edge) v(xdac.gp42_edge)
+ v(xdac.gn42_edge) v(xdac.gp43_edge) v(xdac.gn43_edge) v(xdac.gp44_edge) v(xdac.gn44_edge)
+ v(xdac.gp45_edge) v(xdac.gn45_edge) v(xdac.gp46_edge) v(xdac.gn46_edge) v(xdac.gp47_edge)
+ v(xdac.gn47_edge) v(xdac.gp48_edge) v(xdac.gn48_edge) v(xdac.gp49_edge) v(xdac.gn49_edge)
+ v(xdac.gp50_edge) v(xdac.gn50_edge) v(xdac.gp51_edge) v(xdac.gn51_edge) v(xdac.gp52_edge)
+ v(xdac.gn52_edge) v(xdac.gp53_edge) v(xdac.gn53_edge) v(xdac.gp54_edge) v(xdac.gn54_edge)
+ v(xdac.gp55_edge) v(xdac.gn55_edge) v(xdac.gp56_edge) v(xdac.gn56_edge) v(xdac.gp57_edge)
+ v(xdac.gn57_edge) v(xdac.gp58_edge) v(xdac.gn58_edge) v(xdac.gp59_edge) v(xdac.gn59_edge)
+ v(xdac.gp60_edge) v(xdac.gn60_edge) v(xdac.gp61_edge) v(xdac.gn61_edge) v(xdac.gp62_edge)
+ v(xdac.gn62_edge) v(xdac.gp63_edge) v(xdac.gn63_edge) v(xdac.gp64_edge) v(xdac.gn64_edge)
.endc
.end
