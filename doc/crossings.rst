Crossings
=========

The sign-off corners move process, supply and temperature together. We ran each block's
shortest bench once more at the crossings that the specification's ranges allow, outside CI,
with the block benches of ``make blocks``. Each run is one ngspice job on the schematic of the
leaf cells (no mismatch), and every figure below is a *schematic* figure from that run.

The crossings are:

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - Temperature
     - vdd
     - vddd
     - rppd and MIM
   * - slow, cold, low
     - ss
     - -40 C
     - 1.08 V
     - 1.08 V
     - wcs
   * - fast, hot, low
     - ff
     - 125 C
     - 1.08 V
     - 1.08 V
     - bcs
   * - slow MOS, fast passives
     - ss
     - -40 C
     - 1.08 V
     - 1.08 V
     - bcs
   * - fast MOS, slow passives
     - ff
     - 125 C
     - 1.32 V
     - 1.32 V
     - wcs
   * - vdd high, vddd low
     - ff
     - 125 C
     - 1.32 V
     - 1.08 V
     - bcs
   * - vdd low, vddd high
     - ss
     - -40 C
     - 1.08 V
     - 1.32 V
     - wcs

Each run is ``make blocks BLOCK_BENCHES="bias cell clock_buffer logic" PROCESS=P TEMP=T
VDD=V VDDD=VD RES=R CAP=R`` with the values of its line, and ``BLOCK_FLAGS="-D
gate_load=37f"`` for the cell: the largest extracted gate line of the first drawn array (29.3
fF) plus 8 fF from the cells to its edge. The present array's lines carry 27.1 to 28.8 fF, so
37 fF is the heavier load; these runs were not repeated at 36.8 fF. The decode inputs of the cell bench and the
decoder of the logic bench run from vddd, so the last two lines put 0.24 V of gate drive
difference across the cell's OAI21.

Results
-------

Budgets (from the block table of the plan): unit current within 2% of 4 uA, unit Rout of 20
Mohm or more, switch tail at 0.60 V or less with its gate at 0 V, load 225 to 275 ohm, cell
delay spread 20 ps or less over every decode path, tail excursion 50 mV or less, clock skew 20
ps or less, no failure in a bench's own checks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias
     - cell
     - clock_buffer
     - logic
   * - slow, cold, low
     - unit 4.009 uA, Rout 109 Mohm, tail 0.580 V, load 272.3 ohm
     - spread 2.08 ps, tail 28.5 mV, 0 failures
     - skew 5.82 ps, 0 failures
     - 0 failures
   * - fast, hot, low
     - unit 4.014 uA, Rout 44 Mohm, tail 0.358 V, load 229.6 ohm
     - spread 0.98 ps, tail 24.8 mV, 0 failures
     - skew 5.83 ps, 0 failures
     - 0 failures
   * - slow MOS, fast passives
     - unit 4.009 uA, Rout 109 Mohm, tail 0.580 V, load **224.1 ohm**
     - spread 2.08 ps, tail 30.8 mV, 0 failures
     - skew 5.82 ps, 0 failures
     - 0 failures
   * - fast MOS, slow passives
     - unit 4.021 uA, Rout 325 Mohm, tail 0.358 V, load **279.2 ohm**
     - spread 0.61 ps, tail 21.0 mV, 0 failures
     - skew 5.85 ps, 0 failures
     - 0 failures
   * - vdd high, vddd low
     - unit 4.021 uA, Rout 325 Mohm, tail 0.358 V, load 229.6 ohm
     - spread 0.60 ps, tail 23.4 mV, 0 failures
     - skew 5.85 ps, 0 failures
     - 0 failures
   * - vdd low, vddd high
     - unit 4.009 uA, Rout 109 Mohm, tail 0.580 V, load 272.3 ohm
     - spread 2.08 ps, tail 28.5 mV, 0 failures
     - skew 5.82 ps, 0 failures
     - 0 failures

Every block works at every crossing. The load misses its 225 to 275 ohm budget at the two ends
of temperature with the passives at the far corner, because rppd rises by about 2.5% from
-40 C to 125 C on top of the kit's spread. The rppd load is fixed by the specification and
the current-steering figures do not depend on it: full scale is a current, and at 279.2 ohm
the full-scale output is 0.285 V a side, while the switch tail sits at 0.358 V at that process,
so the cascode of each unit keeps 0.34 V or more. We keep the miss listed in ``signoff/pending`` (``load_range``) rather
than widen the budget.

The switch tail stays at 0.580 V with the gate at 0 V at every slow crossing, because the
crossings do not change the switch's own corner. The logic bench holds the d_cosim delay fixed,
so its figure is the same where vddd is.
