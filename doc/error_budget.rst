Error budget
============

The static error of boxsteer is set by the 255 unit sources of 4 uA and by how well their
current holds as the output and tail voltages move with the code. We split the 1.0 LSB INL of
the specification three ways and check each share against the first-cut schematic. Figures
marked *schematic* come from the runs named beside them; the others are hand calculations.

INL
---

.. list-table::
   :header-rows: 1

   * - Share
     - Budget
     - Estimate
     - Basis
   * - Unit mismatch
     - 0.5 LSB
     - about 0.1 LSB at the 90th percentile
     - sigma(Vt) = 2.2 mV um / sqrt(WL) gives 0.52 mV for the 6 um by 3 um source. With
       gm/I near 8 /V, sigma(I)/I is about 0.5%, and sigma(INL) at mid-scale is
       0.005 x sqrt(255) / 2 = 0.04 LSB. *Schematic*: largest INL 0.035 and 0.056 LSB in two
       seeds at tt and 1.08 V (``signoff sim ... linearity --samples 2``); in the CI run with 40 seeds
the largest INL is 0.141 LSB at slow_cold, 0.126 LSB at tt and 0.111 LSB at fast_hot.
   * - Finite unit output impedance
     - 0.25 LSB
     - 0.04 LSB single-ended
     - INL = I R^2 N^2 / (4 Rimp), or R N^2 / (4 Rimp) in LSB, with R = 250 ohm and N = 255.
       *Schematic* (a scratch operating-point run of bias and one unit, drain stepped from 0.3 to
       0.6 V): the cascoded unit alone has Rout of 94 Mohm at fast and 1.08 V, 153 Mohm at
       slow_cold and 288 Mohm at tt, for a drain between 0.3 and 0.6 V, which gives 0.043 LSB
       at the worst corner. The switch adds a third stage of cascode, and the differential
       output cancels the even part of the bow.
   * - Code-dependent switch voltage, supply and bias drop
     - 0.25 LSB
     - below 0.01 LSB on the schematic
     - The tail and output voltages act on the current only through Rout. *Schematic*: INL of
       0.0001 LSB with no mismatch at tt (the eight-point code sweep of the first cut, run
       once by hand without mismatch). The drop along vdd is not in
       the schematic; it is computed once the array is drawn and must stay under 1 mV.

Full-scale current is 1.020 mA within 5%. The pin current is 10 uA plus V(iref) / 20 Mohm,
which is 10.02 to 10.04 uA. The replica of five 3 um fingers against the unit's two sets the
ratio at 2.5, and the remaining error is the replica's drain voltage acting through Rout.
*Schematic* (``fullscale``): 1.0219 mA at slow_cold, 1.0227 mA at tt and 1.0233 mA at fast_hot.

DNL is set by the MSB carry, where three LSB units go off and four MSB units go on, so
sigma(DNL) = sqrt(7) sigma(I)/I, about 0.013 LSB.

Switching order and gradients
-----------------------------

The quads of the 63 unary cells are placed in the order of ``layout/switching_order.txt``,
written by ``python3 -m boxsteer.order``. Consecutive cells form point-symmetric pairs about
the array centre, so a linear gradient cancels pair by pair. Mirrored positions share one
radius, so successive pairs alternate between the innermost and the outermost pair still free,
and the running sum of the radius squared stays near its mean. The last entry, a mid-radius
quad, holds the 1- and 2-unit LSB cells and the dummy unit.

The same command computes endpoint INL with every unit of a quad scaled by a gradient, for the
drawn order and for plain row order (cell k at row k / 8, column k mod 8). A 1 mV drop along
vdd moves a unit by about 0.9%, so the gradients below are 0.9% at the outermost quad centre
(linear) or at a corner quad centre (quadratic). Model figures, no mismatch:

.. list-table::
   :header-rows: 1

   * - Gradient
     - Drawn order (LSB)
     - Row order (LSB)
   * - linear 0.9% along the rows
     - 0.041
     - 0.082
   * - linear 0.9% along the columns
     - 0.036
     - 0.654
   * - linear 0.9% on the diagonal
     - 0.071
     - 0.712
   * - linear 0.9% on the other diagonal
     - 0.072
     - 0.658
   * - quadratic, 0.9% at a corner
     - 0.029
     - 0.116

The residue of the drawn order under a linear gradient is the first cell of a pair, which
stands alone until its partner turns on.

Supply drop across the array
----------------------------

Every unit conducts at every code, so the drop along vdd is static and the same at code 0 and
code 255. Magic extracts capacitance only, so we compute the drop from the drawn widths with
``python3 layout/vdd_drop.py``: nine TopMetal1 straps 2 um wide and 421.0 um long over nine
Metal1 rails of 0.8 um, eighteen Metal5 straps 2 um wide and 162 um tall, and a via1 to via4
stack with a TopVia1 at each of the 162 crossings, at the extraction rules' sheet and via
resistances and 1.020 mA spread over the crossings. vbp and vbc carry no DC current and drop
nothing.

.. list-table::
   :header-rows: 1

   * - vdd fed at
     - Largest drop (mV)
     - Spread over the units (mV)
   * - the left end of every TopMetal1 strap
     - 0.43
     - 0.14
   * - both ends of every strap
     - 0.28
     - 0.02
   * - the single vdd label only
     - 1.27
     - 0.43

The spread is what sets a gradient, and it stays under the 1 mV budget in every case. The
common part of the drop lowers every unit alike against the replica in the bias, which is a
full-scale term (0.4% at the left-edge feed) and no INL. The integration rule is that vdd
reaches the left end of every TopMetal1 strap, which leaves 0.14 mV, about 0.1% of unit
current, and well under 0.02 LSB of INL in the drawn order (table above).

Headroom
--------

At slow_cold with code 255, from the ``fullscale`` deck (*schematic*, rppd at its worst-case
corner):

.. list-table::
   :header-rows: 1

   * - Node or drop
     - Volts
   * - Output, one side
     - 0.278
   * - Tail, switch gate at 0 V, well on the tail
     - 0.579
   * - Switch Vds, on side
     - 0.30
   * - Cascode Vsd
     - 0.22
   * - Source Vsd
     - 0.28
   * - vbc
     - 0.246

The source keeps 0.28 V against a Vdsat near 0.2 V, and the cascode keeps 0.22 V.

Settling
--------

The output pole is 275 ohm on 2 pF of load, about 0.36 pF of estimated output bus and the
switch drains, so tau is close to 0.7 ns at slow_cold. Settling to 0.5 LSB takes ln(510) = 6.2
time constants, 4.3 ns, plus about 0.5 to 0.85 ns from the update edge to the gate crossing.
*Schematic* (``settling``, CI run): 5.92 ns at slow_cold, 4.97 ns at tt and 4.45 ns at
fast_hot.

Power
-----

At 1.2 V the array draws 1.020 mA and the bias about 20 uA, which is 1.25 mW. The 65 cells and
the clock buffer add about 0.24 mW at 50 MHz (``benches/blocks/cell.sp`` at tt, which switches
more often than random codes do). The estimate is 1.5 mW against the specification's 3 mW. *Schematic* (``power``, CI run,
32 random codes): 1.453 mW on vdd at tt.

10-bit variant
--------------

The 10-bit unit carries 1 uA, a quarter of the 8-bit unit, at the same current density, so
vbp, vbc and the headroom stay as they are.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
     - Figure
   * - Unit sigma(I)/I
     - 1%, a 90th-percentile INL near 1.22 sqrt(1023) x 1% = 0.39 LSB and a DNL sigma at the
       MSB carry of sqrt(31) x 1% = 0.056 LSB
     - 0.76% at tt and 0.78% at ss, -40 C, from 64 units of ``benches/blocks/bias10.sp`` with
       the kit's mismatch library (schematic, run of 2026-12-24). The 2 um by 4 um source has
       8 um2, so Pelgrom alone gives about 0.75%.
   * - Unit Rout, worst corner
     - 130 Mohm, a single-ended bow R N^2 / (4 Rimp) of 0.5 LSB with N = 1023
     - 207 Mohm at ff, 125 C, 1.08 V (same bench and run)
   * - Unit current
     - 1 uA within 2% at every corner
     - 1.0022 to 1.0049 uA at tt, ss -40 C and ff 125 C (same bench and run)
   * - Effective output time constant, slow_cold
     - 1.2 ns, because 0.5 LSB takes ln(2046) = 7.6 time constants against 6.2 at 8 bits
     - not measured yet: no 10-bit settling bench is built
