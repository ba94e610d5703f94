Design failures
===============

Failures met while building the first cut, with their cause and fix.

Bias cascode voltage too low
----------------------------

The first bias drew vbc from a 1 um by 4 um PMOS diode at 10 uA. Its source-gate voltage was
over 1 V, so vbc sat at 0.06 to 0.14 V, the replica and unit sources were pushed into triode,
and a unit carried 0.85 uA at tt instead of 4 uA. The diode is now 1 um by 1 um, which leaves
the sources 0.28 to 0.40 V of Vsd over the corners.

Mirror ratio 3% high
--------------------

With the replica drawn as one 15 um finger against the unit's one 6 um finger, a unit carried
4.15 uA for 10.03 uA in the pin at every corner, 3.3% above the 2.5 ratio. The narrow-width
effect differs between the two widths. Both are now built from 3 um fingers (five in the
replica, two in the unit), and the unit carries 4.008 to 4.021 uA.

DC sweep falling back to gmin stepping
--------------------------------------

The 256-code DC sweep with full-swing gate steps needed dynamic gmin stepping at every point
(370 Newton iterations per code) and took 6 minutes at tt. At some codes gmin stepping failed
and source stepping took over. The gates now move linearly between codes and every gate expression
depends on v(code) alone. With four points per code the sweep converged directly at tt (30 s)
but still fell back at 139 points at slow_cold and took 3 minutes. With eight points per code
it converges directly at slow_cold too (11.5 s for 64 codes).

Whole-DAC transient limited by a 20 ps step
-------------------------------------------

The first transient benches asked for a 20 ps print step, which ngspice also takes as the
largest time step, and the XSPICE bridges cut trtol to 1. The first 30 ns of the function
bench ran for more than two minutes. The benches now use a 1 ns step and set xtrtol to 7.

Bias too slow for a power-up start
----------------------------------

The operating point of the whole DAC failed in dynamic and true gmin stepping, so the first
transient benches started from power-up with uic. The output then stayed within 1 mV of zero
for the whole settling bench. At power-up vbp follows vdd, and the 10 uA reference must pull
it down across about 37 pF of unit gates (255 units of 18 um2), which takes about 2 us. The
benches now start from the operating point with gmin stepping turned off, so ngspice goes
straight to source stepping, which converges in about 12 s at tt. The cells have no reset and
take no defined state from it, so the first two periods are still dropped.

Cell delay depending on the decode path
---------------------------------------

The first cell placed the row-column decode in the pull-down network of its clocked latch.
Which internal nodes the code connected to each side set the delay from the update edge to the
gate crossing, so the spread over decode paths was 49 ps at tt, and 75 ps with a balanced
three-level tree. The decode now settles in a static OAI21 ahead of a one-device input pair,
and the spread is 0.6 to 2.1 ps over the three corners.

Tail excursion at fast_hot
--------------------------

With the driver's pull-down at 1 um and pull-up at 0.5 um, the switching gates moved the shared
tail by 94 mV, because the switches' n-well sits on the tail and couples the gate swing into it.
At 0.5 um and 0.4 um the excursion was 31.7 mV at tt and 45.1 mV at slow_cold, but 53.5 mV at
fast_hot in the cell bench and 64.1 mV in the whole DAC, against the 50 mV cell budget. It was
closed together with the gate feedthrough below, by a 37 fF MIM from the tail to vdd in every
switch pair and a stronger driver.

Source stepping failing at slow_cold
------------------------------------

At slow_cold Newton diverged from a zero start on the whole DAC, source stepping failed, and
ngspice fell back to its transient operating point with the latches undefined. A few tens of mV
of error on a switch tail sends the switch into deep weak inversion, and Newton then runs away.
Nodesets on vbp, vbc, every cell latch in its off state and every tail (1.63 V - vdd, a line
through the tail voltages of the three corners) now let the operating point converge directly
at every corner. The window on the tails is narrow (0.50 to 0.63 V converge at slow_cold, where
the solution is 0.55 V), so the tail nodeset must be checked again whenever the switch pair
changes.

Whole-DAC drift on the extracted array
--------------------------------------

With the first drawn array the function bench read 0.88 to 1.01 LSB and ramp segment 1 0.518
LSB, against 0.028 LSB on the schematic array. The settled codes drifted through the record, and
at slow_cold outp + outn jumped by 3.6 mV at the first full-scale step and kept moving. Giving
each output finger its drawn junction share did not change the function figure (0.95 LSB at tt).

Cause: vbp and vbc ran on Metal3 across every gate channel, where gp runs on Metal2 right under
them and gn on Metal5 two levels above. The extraction put 42.5 fF of gp and 14.1 fF of gn on
vbp, and 128 fF of gp and 21 fF of gn on vbc. A full-scale step thus pushed 34 fC into vbp and
128 fC into vbc; with the scratch deck saving both lines, vbp moved 0.9 mV (about 1% of full
scale through the units' gm) and vbc 16 mV, and the 37 pF of unit gates on vbp took hundreds of
nanoseconds to recover. The same deck with every gate-to-bias capacitance moved to vdd read
0.024 LSB at tt.

Fix: the bias lines no longer cross a gate channel. Each quad column has its own vbp and vbc
spines on Metal2 in a 2.4 um channel at its left, joined by Metal3 buses over the top ring, above
the ends of the gate tracks. gp minus gn onto vbp is now -1.0 fF over all 65 cells and -0.65 fF
onto vbc, and the function bench reads 0.029 / 0.021 / 0.035 LSB at slow_cold / tt / fast_hot on
the extracted array (single signoff sim runs). The array grew from 410.6 um to 429.6 um in width.

Code tables skipping periods
----------------------------

The first code tables of the transient benches picked a code with ``n == k`` on the floor of a
time quotient. Some periods matched no entry and drove code 0: the sine record lost four of its
32 codes, and the function bench reached only part of its table. The tables now compare with a
margin of 0.5 (``abs(n - k) < 0.5``), and a stand-alone deck of the same functions reads every
code back.

Gate feedthrough kick
---------------------

Right after the update edge of the 0 to 255 step, outp - outn first went 86 mV the wrong way
(43 LSB). The strong pull-down drops gp rail to rail in about 150 ps, well inside the 0.6 ns
output time constant, so the 2.7 fF of gate-drain overlap of each 8 um switch puts its whole
charge on the output before any current has steered. Narrower switches could not help, because
the 0.60 V tail limit at slow_cold sets the 8 um width (6 um gives 0.594 V). Each switch pair now
carries two half-width dummies with source and drain on one output and the gate on the other
side's gate line, so the differential feedthrough cancels at every instant whatever the edge
timing. The kick is 2.1 to 7.5 mV over the corners on the schematic.

Dummies raising the tail excursion
----------------------------------

The dummies' gates couple into the tail well too, which took the tail excursion to 52 mV at
slow_cold and 62 mV at fast_hot. No driver sizing met both corners, because slow edges leave
both switches off at ss and fast ones pull the tail down at ff. A 5 um by 5 um MIM from the tail
to vdd halved the excursion at both corners.

Driver too weak for the real gate load
--------------------------------------

The first driver (0.5 um pull-down, 0.4 um pull-up) was sized for 10 fF of gate wire. With 40 fF
it gave 82 mV of tail excursion and 223 ps more delay at slow_cold. Its four devices are now
1.2 um wide, which gives 30 mV and 81 ps more delay, and the pull-up is still about half as
strong as the pull-down, so the gates still cross low. The drawn array gives every gate line
27.1 to 28.8 fF, which moves the delay by 3.0 ps at tt and 4.5 ps at slow_cold (cell bench on
the schematic cell at 35.1 and 36.8 fF, make blocks).

Lower gate swing rejected
-------------------------

A pull-up rail one diode below vdd was tried against the feedthrough. At slow_cold the pull-up
became so slow that the gates crossed in the nanosecond range and the tail dipped 73 to 107 mV,
so the idea was dropped.

Floating substrate in the extracted array
-----------------------------------------

The first drawn array had no ground port, so Magic put 1.33 pF of wiring capacitance on a
floating substrate node (0.53 pF of it from vdd and 0.32 pF from the gate lines). The array now
has a vss port on a ring of contacted p+ diffusion around the dummy ring, and that capacitance
goes to ground.

Junction area of the outputs lumped on one device
-------------------------------------------------

In the netlist that the sign-off command extracts, one feedthrough dummy on outp and one on outn
(cells 58 and 24 in the first drawn array, 16 and 57 in the present one) carry 224.8 um2 and
1898 um of source junction, which is the whole Metal1 area and perimeter of the output net,
while the other 528 fingers whose source and drain are one net carry none. Magic's ext2spice
falls back to the node's total area of the first resist class that overlaps the diffusion when a
terminal has none of its own, and the kit's rules define no class for pdiff. About 0.22 pF then
hangs between each output and one cell's tail. A scratch comparison at tt on the first drawn
array (the same extracted netlist, once with each finger's drawn share) read settling at 7.26 ns
against 5.60 ns and the glitch impulse at 0.165 pV s in both. The sign-off figures keep the
extraction as it is, which errs long on settling, and the case stands in ``signoff/pending`` as
a tool item.

The lump scales with the output nets' Metal1, which the array drew in full: every switch finger
had a contact column along its whole width on both sides. The switch devices now take the kit
generator's diffusion coverage for two contacts (27 percent of a dummy's 2 um finger, and the
kit's floor of 20 percent of a switch's 4 um finger), each device sits centred on its output vias, and each output column goes from Metal1 to Metal3 at
once, with no Metal1 run on outp or outn. The Metal1 class of each output node in the array's
.ext fell from 224.77 um2 and 1898 um to 51.38 um2 and 564.2 um (``signoff extract``), and
settling at slow_cold from 8.71 ns to 7.17 ns (scratch ``signoff sim`` runs of the whole-IP
configuration, extracted array, bias, row and line drivers, reltol 1e-4). The fingers' own
junctions are unchanged: the kit's KLayout LVS deck reads 275.6 um2 and 1767 um on each output
of the new GDS, as before. The tail columns keep a full-height Metal1 strip to their contacts.

Full scale in the analog configuration
--------------------------------------

The plan listed bias, unit and switch_pair with an empty layout in ``signoff/array.toml`` so
that the full-scale deck would find the bias. An analog row counts only when every block of its
deck is extracted, so ``full_scale`` fails there with the bias on its schematic, although the
figure is met (item ``full_scale/schematic``). It stood pending until the bias was drawn, and
is met on the extracted array and bias since (1.0219 to 1.0234 mA).

Linearity sweep too slow on the extracted array
-----------------------------------------------

With eight points per code the DC sweep of the extracted array takes 83 to 145 s a run against
an allowance of 15 s, and it runs 120 times. About 9,500 Newton iterations of roughly 10 ms each
set the time, and a point where nothing changes still takes two. We tried two points per code
with a gate shape that moves the turning-on switch first, the sparse solver (KLU keeps its pivot
order on refactoring and met a zero pivot at the internal gate node of a unit source), itl2 = 200
and the whole-DAC nodesets. In scratch runs at slow_cold and fast_hot (two seeds each, vdd
1.08 V) every code agreed with the eight-point sweep within 0.12 uV in 44 to 53 s a run. In the
CI run of commit 018be92 the 120 runs took 143 core-minutes against 204, but nine runs took
150 to 445 s after falling back to gmin stepping, and fast_hot seed 38 ended at signoff's
30-minute time-out. The eight-point sweep, which converged directly in every seed of three earlier CI
runs, is kept, and the allowance stays missed.

Bias-line memory after a full-scale step
----------------------------------------

On the drawn array the first settled code after a 0 to 255 step errs by -0.036 to -0.040 LSB
and recovers with a time constant of 370 to 490 ns (``make dynamics``). Each cell's gn line
couples about 22 aF onto vbp and its gp line about 6 aF, 1.02 fF net over the array, which
moves vbp by about 33 uV against 37 pF of unit gates in the direction of every step. The model
carries it as a gain error, and it moves the model's SFDR by less than 0.01 dB, so the lines
are left as drawn.

Linearity sweep replaced by the DC bench of cell currents
---------------------------------------------------------

The eight-point sweep of the entry above set half of the CI run. Linearity now takes the cell
currents, the output conductance and both load curves from one DC run of the extracted array and
bias (131, 7 and 7 points) and computes every code from them, as the model does. The agreement
bench keeps the full 256-code sweep of the same deck and netlist, so the method is checked
against transistors at every corner on every CI run. A linearity run takes 15 to 16 s (single
``signoff sim`` runs at slow_cold and fast_hot, two seeds each), and its INL equals the model INL
of the agreement bench on the same seed.

Resistor without EXTBlock in the drawn bias
-------------------------------------------

Magic has no layer for EXTBlock (GDS 111/0) and writes the rppd filter resistor without it, so
the kit's KLayout deck did not see a resistor there. ``layout/bias.tcl`` writes a one-rectangle
GDS over the resistor's pSD and reads it back with ``gds readonly true``, and Magic copies it
unchanged into ``bias.gds``. Nothing edits the GDS after Magic.

vss label moved off metal
-------------------------

The first vss label of the bias sat on the centre line of the substrate ring's contacts, and
Magic moved it to the contact layer, so the port was no longer labelled on metal. The label now
sits 0.17 um outside that line, on the ring's Metal1.

No operating point at slow_cold with the drawn bias
---------------------------------------------------

With the bias extracted from its layout, the settling bench at slow_cold failed its Newton
start, source stepping failed behind it, and ngspice fell back to its transient operating
point. The new check in every whole-DAC post step refused the run (single ``signoff sim`` run).
The DC circuit of the extraction is the schematic's, split into fingers, plus the resistor
body as a floating node. Holding that node to vss made it worse, and the same deck with the
schematic bias converged from the nodesets at once. The bias's inner nodes started from 0 V,
so ``benches/start.py`` now gives iref, replica and bias_n nodesets on lines through their three
corner values. The 60-period step of ``make dynamics`` at every corner and the settling deck of
``make junctions`` at slow_cold then start without stepping.

Gate lanes of the cell row coupled pair by pair
-----------------------------------------------

The first drawn row ran every in-row gate lane on Metal3 at 0.6 um pitch, gp and gn of one cell
side by side. The extraction put 9 fF between the two, which switch in opposite directions, and
5.5 to 6.6 fF between neighbouring cells' lanes, and the update-edge-to-gate spread read 54 ps
at tt (one ``signoff sim`` run of the spread bench). The lanes now lie at 1.2 um pitch with a
vdd shield above and below each, gp rises and leaves on Metal2 and gn on Metal4, and the spread
fell to 20.5 ps at tt.

No operating point on the row's full resistance network
-------------------------------------------------------

Magic's resistance extraction of the row holds about 19,600 resistors from 2 mohm to 3 Tohm,
two thirds of them on vdd and vss. On it the spread bench at tt found no operating point
("Transient op failed, timestep too small"), and the runs that converged took 1.5 to 3 times as
long as on the schematic cells. ``boxsteer/reduce.py`` merges nodes joined by less than 1 ohm,
the supply nets and the nets inside each cell and the clock buffer, and drops resistors over
1 Mohm beside a lower path. It keeps every device, every capacitor and the resistance of the
clock, decoder, gate and port lines, about 2,100 resistors. On the first drawn row the spread at
tt read 20.8 ps with only the small and large resistors treated, 20.5 ps with the supplies merged
and 20.5 ps fully reduced, and the fully reduced run took 207 s against 317 s (scratch
``signoff sim`` runs). Every configuration simulates the reduced netlist through its
``extracted`` key.

Slow gate edges and a precharge kick in the drawn cell
------------------------------------------------------

With the first drawn cell, settling at slow_cold read 11.0 ns against the specification's
10 ns, and the spread 20.5 ps at tt. The wiring inside the cell slowed the set-reset stage and
the drivers (gp fell in 126 ps instead of 49 ps at tt), and the gp and gn tracks ran 0.2 um from
the on and off tracks for about 6 um (1.44 fF each). on and off fall at every rising clock edge
when the latch precharges, so they kicked gp by 8 mV, the tails by 2.7 mV and the output by
1.5 LSB 10.7 ns after the update edge. Scratch runs on the extraction with the set-reset and
driver devices doubled read 11.6 ps at tt and, with that coupling grounded as well, 8.54 ns at
slow_cold. M24 to M27 and M32 to M35 now have two fingers each, and the cell's tracks were
moved so that gp and gn run between state and state_b (0.14 and 0.22 fF left to the nets that
move at precharge). The cell grew from 22.7 um to 25.5 um.
