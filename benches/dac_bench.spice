* Whole-DAC harness shared by the transient benches. A bench defines .func code(n), the code
* that d carries in period n, before it includes this file.

.include $ROOT/spice/array.spice
.include $ROOT/spice/load.spice
.include $ROOT/spice/logic.spice
.include $ROOT/spice/top.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* REFERENCE
* 10 uA drawn out of the pin by a cascoded sink
iref iref 0 10u
rref iref 0 20meg
cref iref 0 1p

* CLOCK
* Rising edges at 10 ns + n * 20 ns capture d. The falling edges at 20 ns + n * 20 ns are the
* update edges.
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50

* RESET
vreset reset_source 0 pwl(0 0 3n 0 3.1n {vddd})
rreset reset_source rst_n 50

* DATA
* Code n is driven from 1 ns + n * 20 ns with 100 ps edges, 9 ns before its capture edge.
* code(n) compares n with a margin of 0.5, because == on the floor of a time quotient
* missed some periods.
.func period(t) {floor((t - 1n) / 20n)}
.func edge(t) {min(max((t - 1n - 20n * floor((t - 1n) / 20n)) / 100p, 0), 1)}
.func bit(c, b) {floor(c / 2 ** b) - 2 * floor(c / 2 ** (b + 1))}
.func level(t, b) {vddd * (bit(code(period(t) - 1), b) + (bit(code(period(t)), b) - bit(code(period(t) - 1), b)) * edge(t))}
bd0 data0 0 v = level(time, 0)
bd1 data1 0 v = level(time, 1)
bd2 data2 0 v = level(time, 2)
bd3 data3 0 v = level(time, 3)
bd4 data4 0 v = level(time, 4)
bd5 data5 0 v = level(time, 5)
bd6 data6 0 v = level(time, 6)
bd7 data7 0 v = level(time, 7)
rd0 data0 d0 50
rd1 data1 d1 50
rd2 data2 d2 50
rd3 data3 d3 50
rd4 data4 d4 50
rd5 data5 d5 50
rd6 data6 d6 50
rd7 data7 d7 50

* DAC
xdac vdd vddd 0 iref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 outp outn top

* NEXT STAGE
* 2 pF of MIM capacitance on each output
xcloadp outp 0 cap_cmim w=36.5u l=36.5u
xcloadn outn 0 cap_cmim w=36.5u l=36.5u

* START
* The nodesets are a bench-side start aid. They hold these nodes only while the operating point
* is found and are released before it is final, so no cell is forced. Without them Newton
* diverges at slow_cold, source stepping fails and ngspice falls back to a transient operating
* point with the cell latches in no defined state.
.nodeset v(xdac.vbp)={vdd - 0.55} v(xdac.vbc)={vdd - 0.82}

* Each cell starts off, as reset leaves code 0: the latch has decided for its off side and the
* driver holds gp at vdd and gn at 0 V.
.nodeset v(xdac.xcell0.decode)=0 v(xdac.xcell0.decode_b)={vdd} v(xdac.xcell0.tail)=0 v(xdac.xcell0.x_off)=0
+ v(xdac.xcell0.on_b)={vdd} v(xdac.xcell0.off_b)=0 v(xdac.xcell0.on)=0 v(xdac.xcell0.off)={vdd}
+ v(xdac.xcell0.state)=0 v(xdac.xcell0.state_b)={vdd} v(xdac.gp0)={vdd} v(xdac.gn0)=0
.nodeset v(xdac.xcell1.decode)=0 v(xdac.xcell1.decode_b)={vdd} v(xdac.xcell1.tail)=0 v(xdac.xcell1.x_off)=0
+ v(xdac.xcell1.on_b)={vdd} v(xdac.xcell1.off_b)=0 v(xdac.xcell1.on)=0 v(xdac.xcell1.off)={vdd}
+ v(xdac.xcell1.state)=0 v(xdac.xcell1.state_b)={vdd} v(xdac.gp1)={vdd} v(xdac.gn1)=0
.nodeset v(xdac.xcell2.decode)=0 v(xdac.xcell2.decode_b)={vdd} v(xdac.xcell2.tail)=0 v(xdac.xcell2.x_off)=0
+ v(xdac.xcell2.on_b)={vdd} v(xdac.xcell2.off_b)=0 v(xdac.xcell2.on)=0 v(xdac.xcell2.off)={vdd}
+ v(xdac.xcell2.state)=0 v(xdac.xcell2.state_b)={vdd} v(xdac.gp2)={vdd} v(xdac.gn2)=0
.nodeset v(xdac.xcell3.decode)=0 v(xdac.xcell3.decode_b)={vdd} v(xdac.xcell3.tail)=0 v(xdac.xcell3.x_off)=0
+ v(xdac.xcell3.on_b)={vdd} v(xdac.xcell3.off_b)=0 v(xdac.xcell3.on)=0 v(xdac.xcell3.off)={vdd}
+ v(xdac.xcell3.state)=0 v(xdac.xcell3.state_b)={vdd} v(xdac.gp3)={vdd} v(xdac.gn3)=0
.nodeset v(xdac.xcell4.decode)=0 v(xdac.xcell4.decode_b)={vdd} v(xdac.xcell4.tail)=0 v(xdac.xcell4.x_off)=0
+ v(xdac.xcell4.on_b)={vdd} v(xdac.xcell4.off_b)=0 v(xdac.xcell4.on)=0 v(xdac.xcell4.off)={vdd}
+ v(xdac.xcell4.state)=0 v(xdac.xcell4.state_b)={vdd} v(xdac.gp4)={vdd} v(xdac.gn4)=0
.nodeset v(xdac.xcell5.decode)=0 v(xdac.xcell5.decode_b)={vdd} v(xdac.xcell5.tail)=0 v(xdac.xcell5.x_off)=0
+ v(xdac.xcell5.on_b)={vdd} v(xdac.xcell5.off_b)=0 v(xdac.xcell5.on)=0 v(xdac.xcell5.off)={vdd}
+ v(xdac.xcell5.state)=0 v(xdac.xcell5.state_b)={vdd} v(xdac.gp5)={vdd} v(xdac.gn5)=0
.nodeset v(xdac.xcell6.decode)=0 v(xdac.xcell6.decode_b)={vdd} v(xdac.xcell6.tail)=0 v(xdac.xcell6.x_off)=0
+ v(xdac.xcell6.on_b)={vdd} v(xdac.xcell6.off_b)=0 v(xdac.xcell6.on)=0 v(xdac.xcell6.off)={vdd}
+ v(xdac.xcell6.state)=0 v(xdac.xcell6.state_b)={vdd} v(xdac.gp6)={vdd} v(xdac.gn6)=0
.nodeset v(xdac.xcell7.decode)=0 v(xdac.xcell7.decode_b)={vdd} v(xdac.xcell7.tail)=0 v(xdac.xcell7.x_off)=0
+ v(xdac.xcell7.on_b)={vdd} v(xdac.xcell7.off_b)=0 v(xdac.xcell7.on)=0 v(xdac.xcell7.off)={vdd}
+ v(xdac.xcell7.state)=0 v(xdac.xcell7.state_b)={vdd} v(xdac.gp7)={vdd} v(xdac.gn7)=0
.nodeset v(xdac.xcell8.decode)=0 v(xdac.xcell8.decode_b)={vdd} v(xdac.xcell8.tail)=0 v(xdac.xcell8.x_off)=0
+ v(xdac.xcell8.on_b)={vdd} v(xdac.xcell8.off_b)=0 v(xdac.xcell8.on)=0 v(xdac.xcell8.off)={vdd}
+ v(xdac.xcell8.state)=0 v(xdac.xcell8.state_b)={vdd} v(xdac.gp8)={vdd} v(xdac.gn8)=0
.nodeset v(xdac.xcell9.decode)=0 v(xdac.xcell9.decode_b)={vdd} v(xdac.xcell9.tail)=0 v(xdac.xcell9.x_off)=0
+ v(xdac.xcell9.on_b)={vdd} v(xdac.xcell9.off_b)=0 v(xdac.xcell9.on)=0 v(xdac.xcell9.off)={vdd}
+ v(xdac.xcell9.state)=0 v(xdac.xcell9.state_b)={vdd} v(xdac.gp9)={vdd} v(xdac.gn9)=0
.nodeset v(xdac.xcell10.decode)=0 v(xdac.xcell10.decode_b)={vdd} v(xdac.xcell10.tail)=0 v(xdac.xcell10.x_off)=0
+ v(xdac.xcell10.on_b)={vdd} v(xdac.xcell10.off_b)=0 v(xdac.xcell10.on)=0 v(xdac.xcell10.off)={vdd}
+ v(xdac.xcell10.state)=0 v(xdac.xcell10.state_b)={vdd} v(xdac.gp10)={vdd} v(xdac.gn10)=0
.nodeset v(xdac.xcell11.decode)=0 v(xdac.xcell11.decode_b)={vdd} v(xdac.xcell11.tail)=0 v(xdac.xcell11.x_off)=0
+ v(xdac.xcell11.on_b)={vdd} v(xdac.xcell11.off_b)=0 v(xdac.xcell11.on)=0 v(xdac.xcell11.off)={vdd}
+ v(xdac.xcell11.state)=0 v(xdac.xcell11.state_b)={vdd} v(xdac.gp11)={vdd} v(xdac.gn11)=0
.nodeset v(xdac.xcell12.decode)=0 v(xdac.xcell12.decode_b)={vdd} v(xdac.xcell12.tail)=0 v(xdac.xcell12.x_off)=0
+ v(xdac.xcell12.on_b)={vdd} v(xdac.xcell12.off_b)=0 v(xdac.xcell12.on)=0 v(xdac.xcell12.off)={vdd}
+ v(xdac.xcell12.state)=0 v(xdac.xcell12.state_b)={vdd} v(xdac.gp12)={vdd} v(xdac.gn12)=0
.nodeset v(xdac.xcell13.decode)=0 v(xdac.xcell13.decode_b)={vdd} v(xdac.xcell13.tail)=0 v(xdac.xcell13.x_off)=0
+ v(xdac.xcell13.on_b)={vdd} v(xdac.xcell13.off_b)=0 v(xdac.xcell13.on)=0 v(xdac.xcell13.off)={vdd}
+ v(xdac.xcell13.state)=0 v(xdac.xcell13.state_b)={vdd} v(xdac.gp13)={vdd} v(xdac.gn13)=0
.nodeset v(xdac.xcell14.decode)=0 v(xdac.xcell14.decode_b)={vdd} v(xdac.xcell14.tail)=0 v(xdac.xcell14.x_off)=0
+ v(xdac.xcell14.on_b)={vdd} v(xdac.xcell14.off_b)=0 v(xdac.xcell14.on)=0 v(xdac.xcell14.off)={vdd}
+ v(xdac.xcell14.state)=0 v(xdac.xcell14.state_b)={vdd} v(xdac.gp14)={vdd} v(xdac.gn14)=0
.nodeset v(xdac.xcell15.decode)=0 v(xdac.xcell15.decode_b)={vdd} v(xdac.xcell15.tail)=0 v(xdac.xcell15.x_off)=0
+ v(xdac.xcell15.on_b)={vdd} v(xdac.xcell15.off_b)=0 v(xdac.xcell15.on)=0 v(xdac.xcell15.off)={vdd}
+ v(xdac.xcell15.state)=0 v(xdac.xcell15.state_b)={vdd} v(xdac.gp15)={vdd} v(xdac.gn15)=0
.nodeset v(xdac.xcell16.decode)=0 v(xdac.xcell16.decode_b)={vdd} v(xdac.xcell16.tail)=0 v(xdac.xcell16.x_off)=0
+ v(xdac.xcell16.on_b)={vdd} v(xdac.xcell16.off_b)=0 v(xdac.xcell16.on)=0 v(xdac.xcell16.off)={vdd}
+ v(xdac.xcell16.state)=0 v(xdac.xcell16.state_b)={vdd} v(xdac.gp16)={vdd} v(xdac.gn16)=0
.nodeset v(xdac.xcell17.decode)=0 v(xdac.xcell17.decode_b)={vdd} v(xdac.xcell17.tail)=0 v(xdac.xcell17.x_off)=0
+ v(xdac.xcell17.on_b)={vdd} v(xdac.xcell17.off_b)=0 v(xdac.xcell17.on)=0 v(xdac.xcell17.off)={vdd}
+ v(xdac.xcell17.state)=0 v(xdac.xcell17.state_b)={vdd} v(xdac.gp17)={vdd} v(xdac.gn17)=0
.nodeset v(xdac.xcell18.decode)=0 v(xdac.xcell18.decode_b)={vdd} v(xdac.xcell18.tail)=0 v(xdac.xcell18.x_off)=0
+ v(xdac.xcell18.on_b)={vdd} v(xdac.xcell18.off_b)=0 v(xdac.xcell18.on)=0 v(xdac.xcell18.off)={vdd}
+ v(xdac.xcell18.state)=0 v(xdac.xcell18.state_b)={vdd} v(xdac.gp18)={vdd} v(xdac.gn18)=0
.nodeset v(xdac.xcell19.decode)=0 v(xdac.xcell19.decode_b)={vdd} v(xdac.xcell19.tail)=0 v(xdac.xcell19.x_off)=0
+ v(xdac.xcell19.on_b)={vdd} v(xdac.xcell19.off_b)=0 v(xdac.xcell19.on)=0 v(xdac.xcell19.off)={vdd}
+ v(xdac.xcell19.state)=0 v(xdac.xcell19.state_b)={vdd} v(xdac.gp19)={vdd} v(xdac.gn19)=0
.nodeset v(xdac.xcell20.decode)=0 v(xdac.xcell20.decode_b)={vdd} v(xdac.xcell20.tail)=0 v(xdac.xcell20.x_off)=0
+ v(xdac.xcell20.on_b)={vdd} v(xdac.xcell20.off_b)=0 v(xdac.xcell20.on)=0 v(xdac.xcell20.off)={vdd}
+ v(xdac.xcell20.state)=0 v(xdac.xcell20.state_b)={vdd} v(xdac.gp20)={vdd} v(xdac.gn20)=0
.nodeset v(xdac.xcell21.decode)=0 v(xdac.xcell21.decode_b)={vdd} v(xdac.xcell21.tail)=0 v(xdac.xcell21.x_off)=0
+ v(xdac.xcell21.on_b)={vdd} v(xdac.xcell21.off_b)=0 v(xdac.xcell21.on)=0 v(xdac.xcell21.off)={vdd}
+ v(xdac.xcell21.state)=0 v(xdac.xcell21.state_b)={vdd} v(xdac.gp21)={vdd} v(xdac.gn21)=0
.nodeset v(xdac.xcell22.decode)=0 v(xdac.xcell22.decode_b)={vdd} v(xdac.xcell22.tail)=0 v(xdac.xcell22.x_off)=0
+ v(xdac.xcell22.on_b)={vdd} v(xdac.xcell22.off_b)=0 v(xdac.xcell22.on)=0 v(xdac.xcell22.off)={vdd}
+ v(xdac.xcell22.state)=0 v(xdac.xcell22.state_b)={vdd} v(xdac.gp22)={vdd} v(xdac.gn22)=0
.nodeset v(xdac.xcell23.decode)=0 v(xdac.xcell23.decode_b)={vdd} v(xdac.xcell23.tail)=0 v(xdac.xcell23.x_off)=0
+ v(xdac.xcell23.on_b)={vdd} v(xdac.xcell23.off_b)=0 v(xdac.xcell23.on)=0 v(xdac.xcell23.off)={vdd}
+ v(xdac.xcell23.state)=0 v(xdac.xcell23.state_b)={vdd} v(xdac.gp23)={vdd} v(xdac.gn23)=0
.nodeset v(xdac.xcell24.decode)=0 v(xdac.xcell24.decode_b)={vdd} v(xdac.xcell24.tail)=0 v(xdac.xcell24.x_off)=0
+ v(xdac.xcell24.on_b)={vdd} v(xdac.xcell24.off_b)=0 v(xdac.xcell24.on)=0 v(xdac.xcell24.off)={vdd}
+ v(xdac.xcell24.state)=0 v(xdac.xcell24.state_b)={vdd} v(xdac.gp24)={vdd} v(xdac.gn24)=0
.nodeset v(xdac.xcell25.decode)=0 v(xdac.xcell25.decode_b)={vdd} v(xdac.xcell25.tail)=0 v(xdac.xcell25.x_off)=0
+ v(xdac.xcell25.on_b)={vdd} v(xdac.xcell25.off_b)=0 v(xdac.xcell25.on)=0 v(xdac.xcell25.off)={vdd}
+ v(xdac.xcell25.state)=0 v(xdac.xcell25.state_b)={vdd} v(xdac.gp25)={vdd} v(xdac.gn25)=0
.nodeset v(xdac.xcell26.decode)=0 v(xdac.xcell26.decode_b)={vdd} v(xdac.xcell26.tail)=0 v(xdac.xcell26.x_off)=0
+ v(xdac.xcell26.on_b)={vdd} v(xdac.xcell26.off_b)=0 v(xdac.xcell26.on)=0 v(xdac.xcell26.off)={vdd}
+ v(xdac.xcell26.state)=0 v(xdac.xcell26.state_b)={vdd} v(xdac.gp26)={vdd} v(xdac.gn26)=0
.nodeset v(xdac.xcell27.decode)=0 v(xdac.xcell27.decode_b)={vdd} v(xdac.xcell27.tail)=0 v(xdac.xcell27.x_off)=0
+ v(xdac.xcell27.on_b)={vdd} v(xdac.xcell27.off_b)=0 v(xdac.xcell27.on)=0 v(xdac.xcell27.off)={vdd}
+ v(xdac.xcell27.state)=0 v(xdac.xcell27.state_b)={vdd} v(xdac.gp27)={vdd} v(xdac.gn27)=0
.nodeset v(xdac.xcell28.decode)=0 v(xdac.xcell28.decode_b)={vdd} v(xdac.xcell28.tail)=0 v(xdac.xcell28.x_off)=0
+ v(xdac.xcell28.on_b)={vdd} v(xdac.xcell28.off_b)=0 v(xdac.xcell28.on)=0 v(xdac.xcell28.off)={vdd}
+ v(xdac.xcell28.state)=0 v(xdac.xcell28.state_b)={vdd} v(xdac.gp28)={vdd} v(xdac.gn28)=0
.nodeset v(xdac.xcell29.decode)=0 v(xdac.xcell29.decode_b)={vdd} v(xdac.xcell29.tail)=0 v(xdac.xcell29.x_off)=0
+ v(xdac.xcell29.on_b)={vdd} v(xdac.xcell29.off_b)=0 v(xdac.xcell29.on)=0 v(xdac.xcell29.off)={vdd}
+ v(xdac.xcell29.state)=0 v(xdac.xcell29.state_b)={vdd} v(xdac.gp29)={vdd} v(xdac.gn29)=0
.nodeset v(xdac.xcell30.decode)=0 v(xdac.xcell30.decode_b)={vdd} v(xdac.xcell30.tail)=0 v(xdac.xcell30.x_off)=0
+ v(xdac.xcell30.on_b)={vdd} v(xdac.xcell30.off_b)=0 v(xdac.xcell30.on)=0 v(xdac.xcell30.off)={vdd}
+ v(xdac.xcell30.state)=0 v(xdac.xcell30.state_b)={vdd} v(xdac.gp30)={vdd} v(xdac.gn30)=0
.nodeset v(xdac.xcell31.decode)=0 v(xdac.xcell31.decode_b)={vdd} v(xdac.xcell31.tail)=0 v(xdac.xcell31.x_off)=0
+ v(xdac.xcell31.on_b)={vdd} v(xdac.xcell31.off_b)=0 v(xdac.xcell31.on)=0 v(xdac.xcell31.off)={vdd}
+ v(xdac.xcell31.state)=0 v(xdac.xcell31.state_b)={vdd} v(xdac.gp31)={vdd} v(xdac.gn31)=0
.nodeset v(xdac.xcell32.decode)=0 v(xdac.xcell32.decode_b)={vdd} v(xdac.xcell32.tail)=0 v(xdac.xcell32.x_off)=0
+ v(xdac.xcell32.on_b)={vdd} v(xdac.xcell32.off_b)=0 v(xdac.xcell32.on)=0 v(xdac.xcell32.off)={vdd}
+ v(xdac.xcell32.state)=0 v(xdac.xcell32.state_b)={vdd} v(xdac.gp32)={vdd} v(xdac.gn32)=0
.nodeset v(xdac.xcell33.decode)=0 v(xdac.xcell33.decode_b)={vdd} v(xdac.xcell33.tail)=0 v(xdac.xcell33.x_off)=0
+ v(xdac.xcell33.on_b)={vdd} v(xdac.xcell33.off_b)=0 v(xdac.xcell33.on)=0 v(xdac.xcell33.off)={vdd}
+ v(xdac.xcell33.state)=0 v(xdac.xcell33.state_b)={vdd} v(xdac.gp33)={vdd} v(xdac.gn33)=0
.nodeset v(xdac.xcell34.decode)=0 v(xdac.xcell34.decode_b)={vdd} v(xdac.xcell34.tail)=0 v(xdac.xcell34.x_off)=0
+ v(xdac.xcell34.on_b)={vdd} v(xdac.xcell34.off_b)=0 v(xdac.xcell34.on)=0 v(xdac.xcell34.off)={vdd}
+ v(xdac.xcell34.state)=0 v(xdac.xcell34.state_b)={vdd} v(xdac.gp34)={vdd} v(xdac.gn34)=0
.nodeset v(xdac.xcell35.decode)=0 v(xdac.xcell35.decode_b)={vdd} v(xdac.xcell35.tail)=0 v(xdac.xcell35.x_off)=0
+ v(xdac.xcell35.on_b)={vdd} v(xdac.xcell35.off_b)=0 v(xdac.xcell35.on)=0 v(xdac.xcell35.off)={vdd}
+ v(xdac.xcell35.state)=0 v(xdac.xcell35.state_b)={vdd} v(xdac.gp35)={vdd} v(xdac.gn35)=0
.nodeset v(xdac.xcell36.decode)=0 v(xdac.xcell36.decode_b)={vdd} v(xdac.xcell36.tail)=0 v(xdac.xcell36.x_off)=0
+ v(xdac.xcell36.on_b)={vdd} v(xdac.xcell36.off_b)=0 v(xdac.xcell36.on)=0 v(xdac.xcell36.off)={vdd}
+ v(xdac.xcell36.state)=0 v(xdac.xcell36.state_b)={vdd} v(xdac.gp36)={vdd} v(xdac.gn36)=0
.nodeset v(xdac.xcell37.decode)=0 v(xdac.xcell37.decode_b)={vdd} v(xdac.xcell37.tail)=0 v(xdac.xcell37.x_off)=0
+ v(xdac.xcell37.on_b)={vdd} v(xdac.xcell37.off_b)=0 v(xdac.xcell37.on)=0 v(xdac.xcell37.off)={vdd}
+ v(xdac.xcell37.state)=0 v(xdac.xcell37.state_b)={vdd} v(xdac.gp37)={vdd} v(xdac.gn37)=0
.nodeset v(xdac.xcell38.decode)=0 v(xdac.xcell38.decode_b)={vdd} v(xdac.xcell38.tail)=0 v(xdac.xcell38.x_off)=0
+ v(xdac.xcell38.on_b)={vdd} v(xdac.xcell38.off_b)=0 v(xdac.xcell38.on)=0 v(xdac.xcell38.off)={vdd}
+ v(xdac.xcell38.state)=0 v(xdac.xcell38.state_b)={vdd} v(xdac.gp38)={vdd} v(xdac.gn38)=0
.nodeset v(xdac.xcell39.decode)=0 v(xdac.xcell39.decode_b)={vdd} v(xdac.xcell39.tail)=0 v(xdac.xcell39.x_off)=0
+ v(xdac.xcell39.on_b)={vdd} v(xdac.xcell39.off_b)=0 v(xdac.xcell39.on)=0 v(xdac.xcell39.off)={vdd}
+ v(xdac.xcell39.state)=0 v(xdac.xcell39.state_b)={vdd} v(xdac.gp39)={vdd} v(xdac.gn39)=0
.nodeset v(xdac.xcell40.decode)=0 v(xdac.xcell40.decode_b)={vdd} v(xdac.xcell40.tail)=0 v(xdac.xcell40.x_off)=0
+ v(xdac.xcell40.on_b)={vdd} v(xdac.xcell40.off_b)=0 v(xdac.xcell40.on)=0 v(xdac.xcell40.off)={vdd}
+ v(xdac.xcell40.state)=0 v(xdac.xcell40.state_b)={vdd} v(xdac.gp40)={vdd} v(xdac.gn40)=0
.nodeset v(xdac.xcell41.decode)=0 v(xdac.xcell41.decode_b)={vdd} v(xdac.xcell41.tail)=0 v(xdac.xcell41.x_off)=0
+ v(xdac.xcell41.on_b)={vdd} v(xdac.xcell41.off_b)=0 v(xdac.xcell41.on)=0 v(xdac.xcell41.off)={vdd}
+ v(xdac.xcell41.state)=0 v(xdac.xcell41.state_b)={vdd} v(xdac.gp41)={vdd} v(xdac.gn41)=0
.nodeset v(xdac.xcell42.decode)=0 v(xdac.xcell42.decode_b)={vdd} v(xdac.xcell42.tail)=0 v(xdac.xcell42.x_off)=0
+ v(xdac.xcell42.on_b)={vdd} v(xdac.xcell42.off_b)=0 v(xdac.xcell42.on)=0 v(xdac.xcell42.off)={vdd}
+ v(xdac.xcell42.state)=0 v(xdac.xcell42.state_b)={vdd} v(xdac.gp42)={vdd} v(xdac.gn42)=0
.nodeset v(xdac.xcell43.decode)=0 v(xdac.xcell43.decode_b)={vdd} v(xdac.xcell43.tail)=0 v(xdac.xcell43.x_off)=0
+ v(xdac.xcell43.on_b)={vdd} v(xdac.xcell43.off_b)=0 v(xdac.xcell43.on)=0 v(xdac.xcell43.off)={vdd}
+ v(xdac.xcell43.state)=0 v(xdac.xcell43.state_b)={vdd} v(xdac.gp43)={vdd} v(xdac.gn43)=0
.nodeset v(xdac.xcell44.decode)=0 v(xdac.xcell44.decode_b)={vdd} v(xdac.xcell44.tail)=0 v(xdac.xcell44.x_off)=0
+ v(xdac.xcell44.on_b)={vdd} v(xdac.xcell44.off_b)=0 v(xdac.xcell44.on)=0 v(xdac.xcell44.off)={vdd}
+ v(xdac.xcell44.state)=0 v(xdac.xcell44.state_b)={vdd} v(xdac.gp44)={vdd} v(xdac.gn44)=0
.nodeset v(xdac.xcell45.decode)=0 v(xdac.xcell45.decode_b)={vdd} v(xdac.xcell45.tail)=0 v(xdac.xcell45.x_off)=0
+ v(xdac.xcell45.on_b)={vdd} v(xdac.xcell45.off_b)=0 v(xdac.xcell45.on)=0 v(xdac.xcell45.off)={vdd}
+ v(xdac.xcell45.state)=0 v(xdac.xcell45.state_b)={vdd} v(xdac.gp45)={vdd} v(xdac.gn45)=0
.nodeset v(xdac.xcell46.decode)=0 v(xdac.xcell46.decode_b)={vdd} v(xdac.xcell46.tail)=0 v(xdac.xcell46.x_off)=0
+ v(xdac.xcell46.on_b)={vdd} v(xdac.xcell46.off_b)=0 v(xdac.xcell46.on)=0 v(xdac.xcell46.off)={vdd}
+ v(xdac.xcell46.state)=0 v(xdac.xcell46.state_b)={vdd} v(xdac.gp46)={vdd} v(xdac.gn46)=0
.nodeset v(xdac.xcell47.decode)=0 v(xdac.xcell47.decode_b)={vdd} v(xdac.xcell47.tail)=0 v(xdac.xcell47.x_off)=0
+ v(xdac.xcell47.on_b)={vdd} v(xdac.xcell47.off_b)=0 v(xdac.xcell47.on)=0 v(xdac.xcell47.off)={vdd}
+ v(xdac.xcell47.state)=0 v(xdac.xcell47.state_b)={vdd} v(xdac.gp47)={vdd} v(xdac.gn47)=0
.nodeset v(xdac.xcell48.decode)=0 v(xdac.xcell48.decode_b)={vdd} v(xdac.xcell48.tail)=0 v(xdac.xcell48.x_off)=0
+ v(xdac.xcell48.on_b)={vdd} v(xdac.xcell48.off_b)=0 v(xdac.xcell48.on)=0 v(xdac.xcell48.off)={vdd}
+ v(xdac.xcell48.state)=0 v(xdac.xcell48.state_b)={vdd} v(xdac.gp48)={vdd} v(xdac.gn48)=0
.nodeset v(xdac.xcell49.decode)=0 v(xdac.xcell49.decode_b)={vdd} v(xdac.xcell49.tail)=0 v(xdac.xcell49.x_off)=0
+ v(xdac.xcell49.on_b)={vdd} v(xdac.xcell49.off_b)=0 v(xdac.xcell49.on)=0 v(xdac.xcell49.off)={vdd}
+ v(xdac.xcell49.state)=0 v(xdac.xcell49.state_b)={vdd} v(xdac.gp49)={vdd} v(xdac.gn49)=0
.nodeset v(xdac.xcell50.decode)=0 v(xdac.xcell50.decode_b)={vdd} v(xdac.xcell50.tail)=0 v(xdac.xcell50.x_off)=0
+ v(xdac.xcell50.on_b)={vdd} v(xdac.xcell50.off_b)=0 v(xdac.xcell50.on)=0 v(xdac.xcell50.off)={vdd}
+ v(xdac.xcell50.state)=0 v(xdac.xcell50.state_b)={vdd} v(xdac.gp50)={vdd} v(xdac.gn50)=0
.nodeset v(xdac.xcell51.decode)=0 v(xdac.xcell51.decode_b)={vdd} v(xdac.xcell51.tail)=0 v(xdac.xcell51.x_off)=0
+ v(xdac.xcell51.on_b)={vdd} v(xdac.xcell51.off_b)=0 v(xdac.xcell51.on)=0 v(xdac.xcell51.off)={vdd}
+ v(xdac.xcell51.state)=0 v(xdac.xcell51.state_b)={vdd} v(xdac.gp51)={vdd} v(xdac.gn51)=0
.nodeset v(xdac.xcell52.decode)=0 v(xdac.xcell52.decode_b)={vdd} v(xdac.xcell52.tail)=0 v(xdac.xcell52.x_off)=0
+ v(xdac.xcell52.on_b)={vdd} v(xdac.xcell52.off_b)=0 v(xdac.xcell52.on)=0 v(xdac.xcell52.off)={vdd}
+ v(xdac.xcell52.state)=0 v(xdac.xcell52.state_b)={vdd} v(xdac.gp52)={vdd} v(xdac.gn52)=0
.nodeset v(xdac.xcell53.decode)=0 v(xdac.xcell53.decode_b)={vdd} v(xdac.xcell53.tail)=0 v(xdac.xcell53.x_off)=0
+ v(xdac.xcell53.on_b)={vdd} v(xdac.xcell53.off_b)=0 v(xdac.xcell53.on)=0 v(xdac.xcell53.off)={vdd}
+ v(xdac.xcell53.state)=0 v(xdac.xcell53.state_b)={vdd} v(xdac.gp53)={vdd} v(xdac.gn53)=0
.nodeset v(xdac.xcell54.decode)=0 v(xdac.xcell54.decode_b)={vdd} v(xdac.xcell54.tail)=0 v(xdac.xcell54.x_off)=0
+ v(xdac.xcell54.on_b)={vdd} v(xdac.xcell54.off_b)=0 v(xdac.xcell54.on)=0 v(xdac.xcell54.off)={vdd}
+ v(xdac.xcell54.state)=0 v(xdac.xcell54.state_b)={vdd} v(xdac.gp54)={vdd} v(xdac.gn54)=0
.nodeset v(xdac.xcell55.decode)=0 v(xdac.xcell55.decode_b)={vdd} v(xdac.xcell55.tail)=0 v(xdac.xcell55.x_off)=0
+ v(xdac.xcell55.on_b)={vdd} v(xdac.xcell55.off_b)=0 v(xdac.xcell55.on)=0 v(xdac.xcell55.off)={vdd}
+ v(xdac.xcell55.state)=0 v(xdac.xcell55.state_b)={vdd} v(xdac.gp55)={vdd} v(xdac.gn55)=0
.nodeset v(xdac.xcell56.decode)=0 v(xdac.xcell56.decode_b)={vdd} v(xdac.xcell56.tail)=0 v(xdac.xcell56.x_off)=0
+ v(xdac.xcell56.on_b)={vdd} v(xdac.xcell56.off_b)=0 v(xdac.xcell56.on)=0 v(xdac.xcell56.off)={vdd}
+ v(xdac.xcell56.state)=0 v(xdac.xcell56.state_b)={vdd} v(xdac.gp56)={vdd} v(xdac.gn56)=0
.nodeset v(xdac.xcell57.decode)=0 v(xdac.xcell57.decode_b)={vdd} v(xdac.xcell57.tail)=0 v(xdac.xcell57.x_off)=0
+ v(xdac.xcell57.on_b)={vdd} v(xdac.xcell57.off_b)=0 v(xdac.xcell57.on)=0 v(xdac.xcell57.off)={vdd}
+ v(xdac.xcell57.state)=0 v(xdac.xcell57.state_b)={vdd} v(xdac.gp57)={vdd} v(xdac.gn57)=0
.nodeset v(xdac.xcell58.decode)=0 v(xdac.xcell58.decode_b)={vdd} v(xdac.xcell58.tail)=0 v(xdac.xcell58.x_off)=0
+ v(xdac.xcell58.on_b)={vdd} v(xdac.xcell58.off_b)=0 v(xdac.xcell58.on)=0 v(xdac.xcell58.off)={vdd}
+ v(xdac.xcell58.state)=0 v(xdac.xcell58.state_b)={vdd} v(xdac.gp58)={vdd} v(xdac.gn58)=0
.nodeset v(xdac.xcell59.decode)=0 v(xdac.xcell59.decode_b)={vdd} v(xdac.xcell59.tail)=0 v(xdac.xcell59.x_off)=0
+ v(xdac.xcell59.on_b)={vdd} v(xdac.xcell59.off_b)=0 v(xdac.xcell59.on)=0 v(xdac.xcell59.off)={vdd}
+ v(xdac.xcell59.state)=0 v(xdac.xcell59.state_b)={vdd} v(xdac.gp59)={vdd} v(xdac.gn59)=0
.nodeset v(xdac.xcell60.decode)=0 v(xdac.xcell60.decode_b)={vdd} v(xdac.xcell60.tail)=0 v(xdac.xcell60.x_off)=0
+ v(xdac.xcell60.on_b)={vdd} v(xdac.xcell60.off_b)=0 v(xdac.xcell60.on)=0 v(xdac.xcell60.off)={vdd}
+ v(xdac.xcell60.state)=0 v(xdac.xcell60.state_b)={vdd} v(xdac.gp60)={vdd} v(xdac.gn60)=0
.nodeset v(xdac.xcell61.decode)=0 v(xdac.xcell61.decode_b)={vdd} v(xdac.xcell61.tail)=0 v(xdac.xcell61.x_off)=0
+ v(xdac.xcell61.on_b)={vdd} v(xdac.xcell61.off_b)=0 v(xdac.xcell61.on)=0 v(xdac.xcell61.off)={vdd}
+ v(xdac.xcell61.state)=0 v(xdac.xcell61.state_b)={vdd} v(xdac.gp61)={vdd} v(xdac.gn61)=0
.nodeset v(xdac.xcell62.decode)=0 v(xdac.xcell62.decode_b)={vdd} v(xdac.xcell62.tail)=0 v(xdac.xcell62.x_off)=0
+ v(xdac.xcell62.on_b)={vdd} v(xdac.xcell62.off_b)=0 v(xdac.xcell62.on)=0 v(xdac.xcell62.off)={vdd}
+ v(xdac.xcell62.state)=0 v(xdac.xcell62.state_b)={vdd} v(xdac.gp62)={vdd} v(xdac.gn62)=0
.nodeset v(xdac.xcell63.decode)=0 v(xdac.xcell63.decode_b)={vdd} v(xdac.xcell63.tail)=0 v(xdac.xcell63.x_off)=0
+ v(xdac.xcell63.on_b)={vdd} v(xdac.xcell63.off_b)=0 v(xdac.xcell63.on)=0 v(xdac.xcell63.off)={vdd}
+ v(xdac.xcell63.state)=0 v(xdac.xcell63.state_b)={vdd} v(xdac.gp63)={vdd} v(xdac.gn63)=0
.nodeset v(xdac.xcell64.decode)=0 v(xdac.xcell64.decode_b)={vdd} v(xdac.xcell64.tail)=0 v(xdac.xcell64.x_off)=0
+ v(xdac.xcell64.on_b)={vdd} v(xdac.xcell64.off_b)=0 v(xdac.xcell64.on)=0 v(xdac.xcell64.off)={vdd}
+ v(xdac.xcell64.state)=0 v(xdac.xcell64.state_b)={vdd} v(xdac.gp64)={vdd} v(xdac.gn64)=0

* The tails are the nodes Newton needs most, and it tolerates only about 50 mV of error at
* slow_cold. The guess is a straight line through the tail voltages of the three corners
* (0.55 V, 0.43 V and 0.31 V at 1.08 V, 1.2 V and 1.32 V), so it must follow any change to the
* switch pair.
.nodeset v(xdac.xarray.tail0)={1.63 - vdd} v(xdac.xarray.tail1)={1.63 - vdd} v(xdac.xarray.tail2)={1.63 - vdd} v(xdac.xarray.tail3)={1.63 - vdd} v(xdac.xarray.tail4)={1.63 - vdd}
.nodeset v(xdac.xarray.tail5)={1.63 - vdd} v(xdac.xarray.tail6)={1.63 - vdd} v(xdac.xarray.tail7)={1.63 - vdd} v(xdac.xarray.tail8)={1.63 - vdd} v(xdac.xarray.tail9)={1.63 - vdd}
.nodeset v(xdac.xarray.tail10)={1.63 - vdd} v(xdac.xarray.tail11)={1.63 - vdd} v(xdac.xarray.tail12)={1.63 - vdd} v(xdac.xarray.tail13)={1.63 - vdd} v(xdac.xarray.tail14)={1.63 - vdd}
.nodeset v(xdac.xarray.tail15)={1.63 - vdd} v(xdac.xarray.tail16)={1.63 - vdd} v(xdac.xarray.tail17)={1.63 - vdd} v(xdac.xarray.tail18)={1.63 - vdd} v(xdac.xarray.tail19)={1.63 - vdd}
.nodeset v(xdac.xarray.tail20)={1.63 - vdd} v(xdac.xarray.tail21)={1.63 - vdd} v(xdac.xarray.tail22)={1.63 - vdd} v(xdac.xarray.tail23)={1.63 - vdd} v(xdac.xarray.tail24)={1.63 - vdd}
.nodeset v(xdac.xarray.tail25)={1.63 - vdd} v(xdac.xarray.tail26)={1.63 - vdd} v(xdac.xarray.tail27)={1.63 - vdd} v(xdac.xarray.tail28)={1.63 - vdd} v(xdac.xarray.tail29)={1.63 - vdd}
.nodeset v(xdac.xarray.tail30)={1.63 - vdd} v(xdac.xarray.tail31)={1.63 - vdd} v(xdac.xarray.tail32)={1.63 - vdd} v(xdac.xarray.tail33)={1.63 - vdd} v(xdac.xarray.tail34)={1.63 - vdd}
.nodeset v(xdac.xarray.tail35)={1.63 - vdd} v(xdac.xarray.tail36)={1.63 - vdd} v(xdac.xarray.tail37)={1.63 - vdd} v(xdac.xarray.tail38)={1.63 - vdd} v(xdac.xarray.tail39)={1.63 - vdd}
.nodeset v(xdac.xarray.tail40)={1.63 - vdd} v(xdac.xarray.tail41)={1.63 - vdd} v(xdac.xarray.tail42)={1.63 - vdd} v(xdac.xarray.tail43)={1.63 - vdd} v(xdac.xarray.tail44)={1.63 - vdd}
.nodeset v(xdac.xarray.tail45)={1.63 - vdd} v(xdac.xarray.tail46)={1.63 - vdd} v(xdac.xarray.tail47)={1.63 - vdd} v(xdac.xarray.tail48)={1.63 - vdd} v(xdac.xarray.tail49)={1.63 - vdd}
.nodeset v(xdac.xarray.tail50)={1.63 - vdd} v(xdac.xarray.tail51)={1.63 - vdd} v(xdac.xarray.tail52)={1.63 - vdd} v(xdac.xarray.tail53)={1.63 - vdd} v(xdac.xarray.tail54)={1.63 - vdd}
.nodeset v(xdac.xarray.tail55)={1.63 - vdd} v(xdac.xarray.tail56)={1.63 - vdd} v(xdac.xarray.tail57)={1.63 - vdd} v(xdac.xarray.tail58)={1.63 - vdd} v(xdac.xarray.tail59)={1.63 - vdd}
.nodeset v(xdac.xarray.tail60)={1.63 - vdd} v(xdac.xarray.tail61)={1.63 - vdd} v(xdac.xarray.tail62)={1.63 - vdd} v(xdac.xarray.tail63)={1.63 - vdd} v(xdac.xarray.tail64)={1.63 - vdd}
