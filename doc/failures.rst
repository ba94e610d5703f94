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
At 0.5 um and 0.4 um the excursion is 31.7 mV at tt and 45.1 mV at slow_cold, but 53.5 mV at
fast_hot against the 50 mV cell budget. A pull-up that helps fast_hot hurts slow_cold, so the
miss stays open until the drawn tail wiring gives its real capacitance (about 25 fF brings both
corners under 41 mV in the cell bench). In the whole DAC the glitch bench reads 64.1 mV at
fast_hot in the CI run, against 36.3 mV at tt.

Source stepping failing at slow_cold
------------------------------------

At slow_cold, source stepping fails on the whole DAC, and ngspice falls back to its transient
operating point. signoff notes that a node may then float or be unsettled. The slow_cold
figures of the CI run look right (function 0.030 LSB, settling 5.92 ns), but the start is not a
converged operating point. This stays open.

Code tables skipping periods
----------------------------

The first code tables of the transient benches picked a code with ``n == k`` on the floor of a
time quotient. Some periods matched no entry and drove code 0: the sine record lost four of its
32 codes, and the function bench reached only part of its table. The tables now compare with a
margin of 0.5 (``abs(n - k) < 0.5``), and a stand-alone deck of the same functions reads every
code back.
