Design review
=============

The plan was reviewed before design work by reading it against the specification and working
cases by hand (headroom, range, timing and CPU time at the worst corner). No simulation was run
in the review itself. Each finding below is kept with its failing case, the fix and the test or
run that now covers it. A finding whose part is not built yet says so, and its rule stands in
``signoff/pending`` until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A 2 Mohm reference model draws V(iref)/2 Mohm more than 10 uA, and the replica cascode's
       drain sits about 0.5 V above a unit's tail. Full scale reaches 1.080 mA at fast_hot.
     - Reference modelled as 10 uA with 20 Mohm and 1 pF. The replica is five 3 um fingers
       against the unit's two, so the ratio is exact in layout terms, and the unit Rout is above
       90 Mohm.
     - ``full_scale`` at every corner, which prints V(iref), the pin current and the unit current
   * - R2
     - serious
     - Model and transistor INL drawn from different netlists act as independent samples, so
       agreement within 0.15 LSB fails most seeds.
     - The agreement bench takes cell currents, the output conductance, the load curves and
       the code sweep from one ngspice run of the extracted array.
     - ``agreement``: largest difference 0.00043 LSB over 30 runs (CI run of commit 018be92);
       ``tests/test_agreement.py``
   * - R3
     - serious
     - Timed from the capture edge, settling reads 15.1 ns, and a sample one period off reads the
       neighbouring code.
     - The update edge is the falling edge of clk at the pin. Every transient figure is timed
       from it.
     - ``settling``; ``tests/test_measure.py`` (known delay, clock edge swapped)
   * - R4
     - serious
     - The 256-code ramp takes 20 to 32 minutes in one run, and faults aimed at long rows rerun
       thousands of core-seconds.
     - Ramp in four segments of 64 codes. Faults aimed at ``full_scale``, ``logic_bench``, the
       array's LVS and ``make model-budget``, which runs the model's block simulations at
       fast_hot and seed 1 in about 5 s. A unit cascode drawn at 0.13 um left the unit at
       38.8 Mohm there (schematic, make model-budget on a patched scratch copy), inside its 20 Mohm budget, so the planted model fault is a unit source
       drawn in a 36th of its area, which the budget check reads as 2.3% unit sigma.
     - bench times in the README from the CI run of commit 018be92 (48 minutes, over the
       30-minute aim); the three faults of the models configuration passed there in 43 s
   * - R5
     - serious
     - Rows that say extracted sit in a configuration that has no DRC, LVS or extraction, and a
       capacitance-only extraction hides the vdd drop.
     - Layout key and an analog configuration once the array is drawn. The drop is computed from
       the drawn widths.
     - ``signoff run signoff/array.toml`` (DRC, LVS, extraction, full scale); the vdd drop in
       the error budget
   * - R6
     - minor
     - Subtracting an ideal step at the clock edge leaves 2.6 pV s before any glitch.
     - Impulse is the net area of 127 to 128 less that of 128 to 129.
     - ``glitch``; ``tests/test_measure.py``
   * - R7
     - minor
     - The tail follows the lower switch gate, so a high crossing pushes the units into triode.
     - Cell budget of 50 mV tail excursion while switching.
     - ``glitch`` prints ``tail_mv``; ``benches/blocks/cell.sp``. Unmet at fast_hot (64.1 mV in
       the whole DAC), listed in ``signoff/pending``
   * - R8
     - minor
     - Benches that print only 0/1 flags give identical samples.
     - ``linearity`` prints the largest INL and DNL beside its flags.
     - ``linearity``
   * - R9
     - minor
     - Rows at vdd = 1.08 V leave vddd at the corner value.
     - Benches under ``at`` hold no logic. Benches with logic supply it from vddd.
     - reading of the decks: ``linearity`` and ``fullscale`` hold no logic
   * - R10
     - minor
     - The cells have no reset, and an operating point can leave latches metastable.
     - Transient benches start from the operating point, which leaves the latches in no defined
       state, and drop two periods. A power-up start is not used because the 10 uA reference
       takes about 2 us to pull vbp down across the unit gates.
     - ``function`` at every corner
   * - R11
     - minor
     - Switch drain capacitance was missing from the settling budget.
     - Budget corrected in the error budget.
     - ``settling``
   * - R12
     - minor
     - The decoder-to-cell path is a half-period path; timed over a whole period, setup passes a
       decoder that misses the falling edge.
     - The SDC times the decoder outputs against the falling edge, with 1.0 ns for the cells'
       decode and latch setup.
     - ``flow_setup``: the decoder outputs settle 1.29 ns after the rising edge at the slow
       corner, 7.71 ns ahead of the falling-edge limit (``make flow-bench``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - With outp and outn swapped (or gp read as the true output), code 255 gives -255 mV. The
       endpoint line reverses with it, so INL stays small and every row passes.
     - A cell that is on drives gp low and gn high. The INL measurement refuses a record in which
       outp - outn is not negative at code 0 and positive at code 255, so ``function``,
       ``ramp`` and ``linearity`` fail on swapped outputs.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` (swapped outputs must raise);
       ``benches/blocks/cell.sp`` (gp low when on)
   * - S2
     - serious
     - Hold of d at the pins is not specified, and the register's clock arrives through the clock
       buffer. d launched 0.2 ns after the edge is taken early, and 127 to 128 can capture any
       code for one period.
     - Setup and hold of d are specified at the pins, with hold of zero or less. The flow's SDC
       adds the clock buffer's delay at each corner to the input constraints, so the flow
       delays d as needed.
     - ``flow_hold``: the SDC takes -0.170 ns as the least input delay of d and rst_n, and the
       flow's hold repair adds two delay cells on each d bit; hold at the pins is -0.25 ns at
       the fast corner (``make flow-bench``)

Architecture changes
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A1
     - serious
     - With the row-column decode in the latch's pull-down network, the update-edge-to-gate
       delay depended on which decode path conducted: 49 ps of spread at tt for a series-parallel
       network and 75 ps for a balanced three-level tree, against a 20 ps budget.
     - The decode is a static OAI21 and an inverter inside each cell, settled half a period
       before the update edge, driving one input device on each side of the clocked latch. The
       cell still decodes locally and switches on the clock alone. Spread 0.6 to 2.1 ps over the
       three corners.
     - ``benches/blocks/cell.sp`` at tt, slow_cold and fast_hot

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - Right after the update edge of the 0 to 255 step, outp - outn went 86 mV the wrong way
       (43 LSB) as 65 switch pairs of 8 um swung their gates rail to rail.
     - Two half-width feedthrough dummies in every switch pair, with source and drain on one
       output and the gate on the other side's gate line. A 37 fF MIM from tail to vdd and a
       1.2 um driver keep the tail excursion under 50 mV.
     - ``settling.kick_mv`` and ``glitch.kick_mv`` at every corner; ``benches/blocks/cell.sp``
       at every corner and crossing
   * - C2
     - serious
     - At slow_cold source stepping failed on the whole DAC, ngspice fell back to a transient
       operating point, and the cell latches started undefined.
     - Nodesets in the whole-DAC harness hold vbp and vbc near their tt values and every cell
       latch in its off state, as reset leaves code 0, while the operating point is found. They
       are released before it is final, and the first two periods are still dropped.
     - no whole-DAC run log at any corner of the CI run of commit ad617e3 (settling, glitch,
       function, ramp, sine, power) holds "source stepping failed" or "Transient op"
   * - C3
     - minor
     - After the full-scale step the first ramp codes err by 0.014 LSB for about ten periods,
       most likely the bias lines recovering. On the drawn array the first settled code after a
       0 to 255 step errs by -0.036 to -0.040 LSB and recovers in 370 to 490 ns, because each
       cell's gn line couples about 16 aF more onto vbp than its gp line (1.02 fF net), which
       moves vbp by about 33 uV in the direction of the step.
     - The model carries the memory as a gain error of -281 to -310 ppm for each full-scale
       step, with the step's sign, that decays with the measured time constant. It moves the
       model's SFDR at bin 49 by less than 0.01 dB, so the lines are left as drawn. Equal gp and
       gn coupling onto vbp would remove it.
     - ``make dynamics`` (``benches/memory.sp``, 60 periods of code 255 on the extracted array
       at three corners), which writes ``boxsteer/dynamics.csv``; ``tests/test_model.py``
       (known memory and its decay)
   * - C4
     - minor
     - The block benches named the kit's model libraries by an absolute path.
     - ``make blocks`` writes a corner file from ``$PDK_ROOT`` and the corner on its command
       line, which every block bench includes.
     - ``make blocks``, and the crossing runs of ``doc/crossings.rst``
   * - C5
     - minor
     - Every bench held vdd and vddd equal. At vdd = 1.32 V and vddd = 1.08 V a decoder line
       high leaves 0.24 V across the OAI21 PMOS.
     - The cell bench drives its decode inputs from vddd, and the crossings put vdd and vddd at
       opposite ends.
     - ``doc/crossings.rst``: spread 0.60 ps and no failure with vdd high and vddd low

Second round: the drawn array
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - serious
     - A ring tile with its inner node floating is no shorted dummy, and LVS fails on 136 extra
       devices.
     - Every terminal of a ring tile, the node between source and cascode included, is tied to
       vdd in metal.
     - ``lvs`` in ``signoff/array.toml`` (the circuits match uniquely)
   * - R14
     - serious
     - With only the array listed, the full-scale deck and LVS cannot find bias, unit and
       switch_pair.
     - ``signoff/array.toml`` lists unit and switch_pair with an empty layout, and the drawn
       bias with its layout. An analog row needs every block of its deck extracted, so
       ``full_scale`` counted there only once the bias was drawn.
     - ``signoff run signoff/array.toml``: SIGNOFF PASS in the CI run of commit c5352e1
   * - R15
     - serious
     - The bench costs of the plan exceed 240 core-minutes.
     - Trapezoidal integration with KLU in every whole-DAC deck, checked against runs at
       reltol 1e-5, and a function table of 14 codes that still sets and clears every row,
       column and LSB line. The real CI time is stated in the README.
     - the bench times of the README, from the CI run
   * - R16
     - serious
     - Gate wires of 10 to 150 um spread the cell delays by 30 to 70 ps.
     - Every gate line runs the same length to the array edge, on alternating Metal2 and Metal5
       tracks with vdd stubs for equal neighbours, so the extracted lines carry 27.1 to 28.8 fF.
       The 50 um from the cells to the edge stays an estimate of 8 fF in ``spice/top.py``.
     - ``benches/blocks/cell.sp`` (schematic, make blocks) at 35.1 and 36.8 fF: 4.0 ps at tt,
       6.6 ps at slow_cold and 2.9 ps at fast_hot over every decode path and both loads
   * - R17
     - minor
     - Point-symmetric pairs of equal radius double a quadratic error.
     - Successive pairs alternate inner and outer radius. ``boxsteer/order.py`` writes the table
       that the layout reads and computes INL under linear and quadratic gradients for the
       drawn order and for row order.
     - ``tests/test_order.py`` (known answers); figures in ``doc/error_budget.rst``
   * - R18
     - minor
     - A README that says "schematic" for a figure whose deck holds the extracted array.
     - Every such figure is labelled extracted array.
     - reading of the README

Third round: the bias and cell row drawn, and the 10-bit variant
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R19
     - serious
     - A replica fault that patches only the schematic is not caught once the models
       configuration simulates the drawn bias's extraction, so full scale stays near 1.022 mA.
     - ``tests/faults/replica_fingers.patch`` patches ``xschem/bias.sch`` and
       ``layout/bias.tcl`` (one replica finger left as a dummy), and its build is
       ``make -s netlists layout``.
     - the fault entry of ``signoff/boxsteer.toml`` at ``full_scale``, caught in the CI run of
       commit c5352e1 (faults 3 of 3); a scratch run of the patched copy read 1.277 mA at tt
   * - R20
     - serious
     - 10-bit settling needs 7.6 time constants, 10.1 ns on the 8-bit array's figures.
     - Own settling budget of the variant.
     - not built yet: the 10-bit settling bench and the output time constant are still to come;
       array10's outp and outn lines are not estimated yet (``variant_10bit`` in
       ``signoff/pending``)
   * - R21
     - serious
     - The 10-bit benches would bring the CI run to its 120-minute limit.
     - Each 10-bit bench is timed before its configuration enters ``signoff/``.
     - not built yet: no 10-bit bench is timed and ``signoff/boxsteer10.toml`` is not in
       ``signoff/``, so the CI run carries the 8-bit configurations alone
   * - R22
     - serious
     - In-row gate runs of 0 to 40 um add 17 ps of delay spread.
     - Every in-row gate run drawn to one length, one 20 ps total on the extracted row.
     - spread row of ``signoff/cell_row.toml`` (``benches/spread.sp``, ``boxsteer.post spread``),
       met at three corners in the CI run of commit b7ae09f; ``layout/cell_row.tcl`` draws every lane 36 um long;
       ``tests/test_measure.py`` and ``tests/test_post.py`` (known delays, slow cell first or
       last, a missing gate, one step only, a garbled record)
   * - R23
     - serious
     - Nodesets on schematic names are ignored inside an extracted block, and a run that falls
       back to ngspice's transient operating point still gives figures.
     - Every whole-DAC post step reads the ngspice log and fails a run with a failed source
       stepping or the transient operating point. The nodesets of the drawn bias's inner nodes
       use the names that its extraction keeps. ``benches/start.py`` writes the latch and clock
       buffer nodesets from the reduced extraction of the row and stops on a missing name.
     - ``tests/test_post.py`` (logs with either fallback, a missing and an empty log fail); the
       check refused the first settling run at slow_cold with the drawn bias
       (``doc/failures.rst``) and passed every whole-DAC run of the CI run of commit b7ae09f, with the array, the
       bias and the row extracted; ``tests/test_start.py`` (a missing latch or clock name
       stops, a missing or empty netlist stops)
   * - R24
     - minor
     - The 10-bit bias would share the name bias.
     - It is named bias10.
     - ``xschem/bias10.sch``, subcircuit bias10, beside the 8-bit ``xschem/bias.sch`` (reading)
   * - R25
     - minor
     - Capacitance-only extraction leaves line resistance out of the row's skew.
     - The cell row is extracted with ``parasitics = "rc"``.
     - ``signoff/cell_row.toml`` and ``signoff/boxsteer.toml``; the reduction of Magic's
       network keeps the resistance of the clock, decoder, gate and port lines
       (``boxsteer/reduce.py``, ``tests/test_reduce.py``)
   * - R26
     - minor
     - A top level without estimated wires drops the logic-to-row feeds and clkr.
     - Estimated loads stay for every wire between drawn blocks and the logic.
     - ``spice/top.py``: decoder feeds (33 ohm, 8 fF), clkr (17.6 ohm, 14 fF), bias lines
       (2 ohm, 1.6 fF) and the 5 um from the row to the array (1.5 ohm, 0.8 fF per gate)

Review of the drawn array, the model and the flow
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - minor
     - Magic gives each output's whole junction to one device, and the stand-in figure was a
       scratch run only.
     - ``make junctions`` runs settling at slow_cold on the same extraction with each output
       finger's own share (``boxsteer/junctions.py``).
     - ``make junctions`` (commit 8d19142): 6.95 ns at slow_cold against 8.40 ns signed off
       (CI run of commit c5352e1); the figure stands
       in the pending row ``extraction_junctions`` and in the README;
       ``tests/test_junctions.py``
   * - D2
     - minor
     - A drawn row whose lines cross vbp or vbc would enlarge the bias-line memory.
     - No bias line crosses the row's gate or clock lines. The model keeps the memory term.
     - the row holds no bias line (``layout/cell_row.tcl``); function and ramp rows of the CI run of commit b7ae09f;
       the memory term from ``make dynamics``
   * - D3
     - minor
     - The datasheet came from another run than the README.
     - The datasheet is generated from the final clean-clone run of each release.
     - ``make datasheet`` on the CI run of commit c5352e1, named in
       ``doc/datasheet_table.rst``
   * - D4
     - minor
     - An ideal 2 pF in the model's block deck, the hold written three times, a strap length
       copied by hand, kick_off taken as minus kick_on.
     - The next stage is one kit MIM in ``spice/load.spice`` for the harness and the block
       deck. The hold is ``blocks.HOLD``, passed to the static deck as a parameter.
       ``layout/vdd_drop.py`` reads strap counts and lengths from the GDS. The dynamics bench
       steps back to code 0 and measures kick_off.
     - ``tests/test_agreement.py``, ``tests/test_model.py`` (the step back, with a known bump);
       ``make dynamics`` writes ``boxsteer/dynamics.csv``
   * - D5
     - minor
     - The README did not give the time of ``make main``.
     - It does, with what it prints.
     - reading of the README

Review of the drawn bias, the cell row and the 10-bit blocks
------------------------------------------------------------

The findings R29 and R38 of the fourth round and E1 and E5 to E8 of this review that the 8-bit
design answers. The 10-bit and macro findings stand with their parts in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R29
     - serious
     - Magic's junction lump, the Metal1 area and perimeter of the output net on one dummy per
       output, costs 0.24 ns of settling at slow_cold and would fail the 10-bit.
     - The switch devices take the kit generator's diffusion coverage for two contacts, sit
       centred on their output vias and leave Metal1 at once; no Metal1 run on outp or outn.
       The Metal1 class of each output node fell from 224.77 um2 and 1898 um to 51.38 um2 and
       564.2 um.
     - ``signoff extract`` of the array (the .ext); settling at slow_cold 8.71 ns before and
       7.17 ns after (scratch runs), and the settling rows of the CI run of commit d0387f9
       (7.167 ns); ``make junctions`` in that run's clone (7.037 ns); the kit's KLayout LVS deck on the new GDS
       (275.6 um2 and 1767 um a side, unchanged)
   * - R38
     - minor
     - The bench cost table was stale.
     - The README's bench times come from the last clean-clone run, before and after the
       settings study.
     - the README's bench times, CI run of commit d0387f9
   * - E1
     - minor
     - The row's own deck drove the 16 decoder lines from ideal sources.
     - ``benches/row_bench.spice`` drives them through the kit's sg13g2_buf_4 on vddd, which
       ``signoff/cell_row.toml`` lists with ``parasitics = "c"``.
     - the row's settling and spread rows of ``signoff/cell_row.toml`` in the CI run of commit
       d0387f9
   * - E5
     - serious
     - Settling at slow_cold carried a 1.2 to 1.9 ns tail from the junction lump; the kick rose
       to 10.6 mV with the row extracted.
     - The lump cut at its cause (R29). The kick stays within its 20 mV budget and is reported
       at three corners.
     - the settling rows and kick figures at three corners in the README, CI run of commit
       d0387f9 (kick 11.57 / 3.72 / 0.52 mV at slow_cold / tt / fast_hot)
   * - E6
     - serious
     - A ramp segment took 36 minutes on the row's resistance extraction and set the CI run's
       length.
     - Two studies (``benches/study.py``, ``make study``): ramp, function, sine and power run at
       reltol 3e-4; settling keeps 1e-4 and glitch 1e-5; the time step stays 1 ns; the whole
       IP keeps the row's rc extraction, whose glitch differs from the c extraction by
       0.018 pV s.
     - the README's Simulator settings and bench times, CI run of commit d0387f9
   * - E7
     - serious
     - The whole-DAC rows were labelled schematic because the kit's line drivers had no layout.
     - ``signoff/boxsteer.toml`` lists sg13g2_buf_4 and sg13g2_buf_1 with ``parasitics = "c"``.
     - the status that signoff printed for each whole-DAC row in the CI run of commit d0387f9
       (met, no longer met on the schematic), quoted in the README's results
   * - E8
     - minor
     - The README gave ``make main`` about 20 minutes against 36 measured.
     - The README gives the time of the last fresh-clone run, 2177 s at commit c65d5de, and
       the ramp segment's run time since, 1127 to 1186 s in the CI run of commit d0387f9.
     - reading of the README; ``make main`` has not been run on a fresh clone since c65d5de
   * - E9
     - minor
     - The datasheet allowed under 2 pF beyond the pins, rated a full-scale sine against
       mid-scale noise and gave a schematic-cell crossing as drawn.
     - Each statement corrected.
     - reading of the datasheet; no run
