.. Written by python3 -m boxsteer.datasheet from the CI run of commit d0387f9 (clean clone, CI=true, empty HOME); do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - linearity
     - >= 0.9
     - 1
     - 1
     - 1
     - share of seeds
     - extracted array and bias
   * - monotonic
     - >= 1
     - 1
     - 1
     - 1
     - flag
     - extracted array and bias
   * - dnl_quarter (stretch)
     - >= 0.9
     - 1
     - 1
     - 1
     - share of seeds
     - extracted array and bias
   * - full_scale
     - 0.969 to 1.071
     - 1.022
     - 1.023
     - 1.023
     - mA
     - extracted array and bias
   * - settling
     - <= 10
     - 5.683
     - 6.015
     - 7.167
     - ns
     - extracted array, bias, row and line drivers
   * - power
     - <= 3
     - 1.645
     - 1.645
     - 1.645
     - mW
     - extracted array, bias, row and line drivers
   * - glitch (stretch)
     - <= 2
     - 0.0511
     - 0.05435
     - 0.4034
     - pV*s
     - extracted array, bias, row and line drivers
   * - ramp
     - <= 0.5
     - 0.009981
     - 0.01787
     - 0.02415
     - LSB
     - extracted array, bias, row and line drivers
   * - function
     - <= 0.5
     - 0.0224
     - 0.0224
     - 0.03615
     - LSB
     - extracted array, bias, row and line drivers
   * - sine (stretch)
     - >= 45
     - 54.11
     - 54.11
     - 54.11
     - dBc
     - extracted array, bias, row and line drivers
   * - sfdr
     - >= 45
     - 65.69
     - 65.75
     - 65.81
     - dBc
     - model
   * - agreement
     - <= 0.15
     - 5.428e-05
     - 8.115e-05
     - 0.0004237
     - LSB
     - model against extracted array and bias
   * - logic_bench
     - <= 0
     - 0
     - 0
     - 0
     - mismatches
     - RTL
   * - logic_reset
     - <= 0
     - 0
     - 0
     - 0
     - outputs
     - RTL
   * - flow_setup
     - >= 0
     - 1.763
     - 1.763
     - 1.763
     - ns
     - routed logic
   * - flow_hold
     - >= 0
     - 0.166
     - 0.166
     - 0.166
     - ns
     - routed logic
   * - flow_violations
     - <= 0
     - 0
     - 0
     - 0
     - violations
     - routed logic

.. Linearity of every seed with a record

.. list-table::
   :header-rows: 1

   * - Corner
     - Seeds
     - Within INL 1.0 and DNL 0.5 LSB
     - Largest INL (LSB)
     - Largest DNL (LSB)
     - Monotonic
   * - slow_cold
     - 40
     - 40
     - 0.101
     - 0.046
     - 40
   * - tt
     - 40
     - 40
     - 0.088
     - 0.040
     - 40
   * - fast_hot
     - 40
     - 40
     - 0.076
     - 0.035
     - 40
