boxsteer datasheet
==================

boxsteer is an 8-bit segmented current-steering DAC, hard IP on IHP SG13G2 with sg13_lv MOS.
It converts a straight-binary code at up to 50 MS/s into a differential voltage across two
on-chip rppd loads of 250 ohm, each loaded with 2 pF. Six unary MSBs steer 63 cells of four
4 uA units and two binary LSBs steer cells of one and two units, so 255 units carry 1.020 mA.
The INL is within 1 LSB untrimmed at 1.08 V from -40 to 125 C.

Each of the 65 switched cells decodes its own row and column, samples the result in a clocked
differential latch on the falling clock edge, and drives its PMOS switch pair with gates that
cross low. Every cell therefore switches on the clock alone, with a delay that does not depend
on its decode path.

Block diagram
-------------

::

   d[7:0] --> input register --> row/column thermometer --> 65 decode-latch-driver --> switch pairs --> outp/outn
   (vddd)     (rising clk)       decoder (vddd)             cells (vdd, falling clk)        |                ^
                                                                                          |                |
   iref --> wide-swing cascode bias --> vbp, vbc --> 255 cascoded PMOS units --> tails       rppd 250 ohm + 2 pF
   clk  --> clock buffer --> cells (falling edge) and register (rising edge)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - bias, array, cells and clock buffer
   * - vddd
     - supply
     - register, decoder and line drivers
   * - vss
     - ground
     - common ground and load return
   * - iref
     - input
     - 10 uA drawn out of the pin by the reference
   * - clk
     - input
     - sample clock; the rising edge captures d, the falling edge updates the output
   * - rst_n
     - input
     - register reset to code 0, active low
   * - d[7:0]
     - input
     - input code, straight binary
   * - outp, outn
     - output
     - differential voltage across the loads, outp above outn for codes above mid-scale

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - clk frequency
     -
     - 50
     - 50
     - MHz
   * - iref (source impedance 20 Mohm or more)
     -
     - 10
     -
     - uA
   * - Load beyond the pins (next stage), on each output
     - 2
     - 2
     - 2
     - pF

Settling and glitch hold with 2 pF on each output. With less, the clock feedthrough at the
rising edge of clk takes outp - outn outside 0.5 LSB, and settling within 10 ns fails.

Electrical characteristics
--------------------------

The table holds every row of the specification with its limit and its least, typical and
greatest figure over the three corners (tt at 1.2 V and 27 C, slow_cold at 1.08 V and -40 C,
fast_hot at 1.32 V and 125 C) and, where a row has mismatch samples, over its 40 or 10 seeds
at 1.08 V. Typical is the median at tt. Rows marked *extracted array and bias* simulate the
netlists that signoff extracts from the drawn array and bias. Rows marked *extracted array,
bias, row and line drivers* add the drawn cell row's resistance extraction and the kit's line
drivers, extracted from the kit's layout with capacitance only; the loads are the kit's rppd
schematics. ``make datasheet`` writes the table from the CI run of commit d0387f9 (clean clone,
CI=true, empty HOME).

Linearity comes from the DC bench of cell currents, output conductance and load curves of the
extracted array and bias, which gives every code of a seed in one run. The agreement bench
sweeps all 256 codes of the same deck and netlist against it. The per-seed table under the row
table gives the INL and DNL of every run: 40 of 40 seeds within the limits and monotonic at
each corner. The worst INL is 0.101 LSB at slow_cold, seed 33, plotted below.

.. include:: datasheet_table.rst

Model
-----

The model (``boxsteer/model.py``) computes outp - outn at every code from the 65 cell
currents, each cell's output conductance and the two load curves. The ``model`` bench takes
them from block simulations of the extracted bias and the units and switch pairs at each
corner and seed, with
one output pole from the small-signal impedance of the outputs and the extracted wiring
capacitance. The update-edge delay, the wrong-way kick of each switching cell and the bias-line
memory come from ``make dynamics`` on the extracted array and bias
(``boxsteer/dynamics.csv``). SFDR is
taken over the first Nyquist zone of the modelled waveform for a 1024-sample record.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - tt
     - fast_hot
   * - SFDR at bin 49, 40 seeds (dBc)
     - 65.69 to 65.81
     - 65.70 to 65.80
     - 65.71 to 65.79
   * - model INL, largest of 40 seeds (LSB)
     - 0.133
     - 0.119
     - 0.105
   * - model DNL, largest of 40 seeds (LSB)
     - 0.054
     - 0.047
     - 0.040
   * - sigma of the MSB cell currents (%)
     - 0.22 to 0.29
     - 0.19 to 0.26
     - 0.16 to 0.22
   * - unit output resistance, alone (Mohm)
     - 129 to 139
     - 143 to 148
     - 64 to 77
   * - cell output resistance per unit, with its switch (Mohm)
     - 1691 to 1849
     - 2928 to 3136
     - 666 to 735
   * - output time constant (ns)
     - 0.97
     - 0.84
     - 0.75
   * - bias-line memory, gain error after a 0 to 255 step (ppm)
     - -309
     - -295
     - -280
   * - its recovery time constant (ns)
     - 375
     - 421
     - 489
   * - wrong-way kick of a cell turning on (fV s)
     - -3.61
     - -1.26
     - -0.43
   * - wrong-way kick of a cell turning off (fV s)
     - 3.32
     - 1.20
     - 0.37

All at 1.08 V, from the ``model`` runs of the same CI run; the last four rows come from
``make dynamics``. The output time constant includes the next stage's MIM at the corner's
capacitance, which an ideal 2 pF left out before (0.95 / 0.87 / 0.82 ns in the CI run of
commit 018be92). The cut of the array's output Metal1 took 0.03 ns from each (1.00 / 0.87 /
0.77 ns in the CI run of commit c5352e1); every other figure of the table is unchanged from
that run.

The SFDR of an ideal 8-bit DAC on the same record is 65.76 dBc, so the model's SFDR is set by
the codes themselves, not by the cells. The ``agreement`` bench compares the model with the
transistors in one ngspice run of the extracted array and bias, and the largest INL difference
over every code is 0.00019 / 0.00015 / 0.00042 LSB at slow_cold / tt / fast_hot (10 seeds
each), against the specification's 0.15 LSB.

Noise
-----

The integrated thermal and flicker noise of the array, bias and loads from 1 kHz to 25 MHz is
21.7 to 21.8 / 22.0 to 22.1 / 22.7 to 22.8 uV rms on outp - outn at slow_cold / tt / fast_hot
(1.08 V) at mid-scale, over 40 seeds at each corner (``model`` bench, extracted array and
bias, CI run of commit ba850cb). The bias noise is common to every unit and cancels in
outp - outn only there, so the noise is larger at other codes. The figure is an estimate from
``.noise`` at that static code, because ngspice has no periodic noise analysis and its devices
are silent in transient, so the switching cells and the clock add nothing to it.

Timing at the pins
------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - capture edge
     - rising edge of clk
   * - update edge
     - falling edge of clk; settling and glitch are timed from it
   * - latency
     - half a period, from the capture edge to the update edge
   * - d setup before the rising edge of clk
     - 3.0 ns (the routed register needs 1.24 ns at the slow corner)
   * - d hold after the rising edge of clk
     - 0 ns (the routed register needs -0.25 ns at the fast corner)
   * - rst_n release before the rising edge of clk
     - 3.0 ns (the routed register needs 0.91 ns)
   * - update edge to the output's 50% crossing, full-scale step
     - 1.37 / 1.01 / 0.80 ns at slow_cold / tt / fast_hot (``make dynamics`` on commit be22434:
       extracted array and bias, schematic cells with estimated wires, before the cell row was
       drawn); the drawn row makes the crossing later. Settling, which includes this delay, is
       in the table above

Setup, hold and recovery come from the routed register and decoder (``make flow-bench``, slow
and fast Liberty corners with a 5% derate). The flow's SDC adds the clock buffer's 89 to 170 ps
to the input constraints of d and rst_n, and its hold repair delays d. The cells have no reset,
so the output is defined two clock edges after power-up or after rst_n is released.

Power-up
--------

With the 10 uA reference drawing from the start, the output at code 255 settles within
0.5 LSB 1.92 / 2.95 / 3.53 us after vdd reaches its final value, at slow_cold / tt / fast_hot
(``make blocks BLOCK_BENCHES=powerup``, schematic array and bias). The bias lines charge the
unit gates through the replica, and the slow part is the bias-line time constant of 390 to
540 ns. Allow 4 us after vdd is valid before the first conversion. A reference that starts
later adds its own start-up time. The extracted array added 50 ns at tt in one scratch run.

Area
----

The drawn unit array with its switch pairs and dummy ring is 429.6 um by 163.6 um, 70,306 um2
(``signoff run signoff/array.toml``), and the drawn bias 55.4 um by 43.8 um, 2,429.5 um2
(``signoff run signoff/bias.toml``), and the drawn cell row with its clock buffer 403.6 um by
63.5 um, 25,629 um2 (``signoff run signoff/cell_row.toml``). The loads are not drawn yet, and
the routed register and decoder occupy a 96 um square die in the flow.

Plots
-----

.. image:: datasheet_linearity.png

INL and DNL of the worst seed at its corner, extracted array and bias.

.. image:: datasheet_step.png

Full-scale step at the three corners, extracted array, bias, row and line drivers.

.. image:: datasheet_glitch.png

Mid-scale transition from code 127 to 128, extracted array, bias, row and line drivers.

.. image:: datasheet_spectrum.png

Model spectrum of the full-scale tone at bin 49 for the seed and corner with the lowest model
SFDR, and SFDR against tone frequency for the same cells.

.. image:: array.png

The drawn array.

.. image:: bias.png

The drawn bias: the replica row in its n-well at the bottom, the mirror and filter resistor
above it, and the two decoupling MIMs (outlined) at the top.

Open items
----------

- The rppd loads are the kit's schematics, not drawn yet (``signoff/pending``), and leave 225
  to 275 ohm at two crossings (224.1 and 279.2 ohm).
- The extracted netlist lumps the output's Metal1 junction on one device per side, which makes
  settling read long: 7.037 ns at slow_cold with each finger's own share (``make junctions`` in
  the clone of the CI run of commit d0387f9, extracted array, bias, row and line drivers)
  against the sign-off figure of 7.167 ns above (``signoff/pending``, tool item).
- The whole CI run of commit d0387f9 took 39 minutes on eight cores, 9 minutes over the
  specification's 30-minute aim. Settling and glitch runs exceed the plan's per-run allowances
  of 200 and 300 s, and some runs of linearity, model and agreement exceed theirs when they
  share the machine with the long transients (README, bench run times).
