.. Written by python3 -m boxsteer.datasheet from the CI run of commit 018be92 (clean clone, CI=true, empty HOME); do not edit.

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
     - no value
     - 
     - 
     - share of seeds
     - extracted array
   * - monotonic
     - >= 1
     - no value
     - 
     - 
     - flag
     - extracted array
   * - dnl_quarter (stretch)
     - >= 0.9
     - no value
     - 
     - 
     - share of seeds
     - extracted array
   * - full_scale
     - 0.969 to 1.071
     - 1.022
     - 1.023
     - 1.023
     - mA
     - extracted array, schematic bias
   * - settling
     - <= 10
     - 7.269
     - 7.62
     - 8.401
     - ns
     - extracted array
   * - power
     - <= 3
     - 1.497
     - 1.497
     - 1.497
     - mW
     - extracted array
   * - glitch (stretch)
     - <= 2
     - 0.1471
     - 0.2017
     - 0.22
     - pV*s
     - extracted array
   * - ramp
     - <= 0.5
     - 0.0109
     - 0.0187
     - 0.02639
     - LSB
     - extracted array
   * - function
     - <= 0.5
     - 0.0209
     - 0.0209
     - 0.03513
     - LSB
     - extracted array
   * - sine (stretch)
     - >= 45
     - 54.11
     - 54.11
     - 54.11
     - dBc
     - extracted array
   * - sfdr
     - >= 45
     - 65.71
     - 65.76
     - 65.8
     - dBc
     - model
   * - agreement
     - <= 0.15
     - 5.851e-05
     - 9.652e-05
     - 0.0004296
     - LSB
     - model against extracted array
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
     - 0.127
     - 0.048
     - 40
   * - tt
     - 40
     - 40
     - 0.113
     - 0.042
     - 40
   * - fast_hot
     - 39
     - 39
     - 0.099
     - 0.036
     - 39
