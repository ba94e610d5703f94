.. Written by python3 -m boxsteer.datasheet from the CI run of commit c5352e1 (clean clone, CI=true, empty HOME); do not edit.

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
     - 7.269
     - 7.62
     - 8.401
     - ns
     - extracted array and bias
   * - power
     - <= 3
     - 1.497
     - 1.497
     - 1.497
     - mW
     - extracted array and bias
   * - glitch (stretch)
     - <= 2
     - 0.1478
     - 0.2018
     - 0.22
     - pV*s
     - extracted array and bias
   * - ramp
     - <= 0.5
     - 0.01087
     - 0.01862
     - 0.02632
     - LSB
     - extracted array and bias
   * - function
     - <= 0.5
     - 0.02067
     - 0.02067
     - 0.03476
     - LSB
     - extracted array and bias
   * - sine (stretch)
     - >= 45
     - 54.11
     - 54.11
     - 54.11
     - dBc
     - extracted array and bias
   * - sfdr
     - >= 45
     - 65.69
     - 65.75
     - 65.81
     - dBc
     - model
   * - agreement
     - <= 0.15
     - 5.792e-05
     - 9.355e-05
     - 0.0003904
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
     - 0.142
     - 0.049
     - 40
   * - tt
     - 40
     - 40
     - 0.124
     - 0.043
     - 40
   * - fast_hot
     - 40
     - 40
     - 0.106
     - 0.037
     - 40
