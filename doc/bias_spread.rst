===========================
Bias current over its range
===========================

.. This file is written by scripts/biasspread.tcl (make biasspread).

The biasstart bench (schematic of the bias cell, 1 µs supply ramp) ran at
the 135 combinations of the process corners tt, ss, ff, sf, fs,
passives low, typical and high, supplies of 1.62, 1.8, 1.98 V and
temperatures of -40, 27, 105 °C. The smallest output current is
given below with the largest.

.. list-table::
   :header-rows: 1

   * - Output current
     - µA
     - Corner
     - Run
   * - Smallest
     - 6.62
     - ff_high
     - ff_high_temp_-40.0_tramp_1u_vdd_1.62
   * - Largest
     - 14.94
     - ss_low
     - ss_low_temp_105.0_tramp_1u_vdd_1.98
