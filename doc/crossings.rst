====================
Crossings of corners
====================

.. This file is written by scripts/crossings.tcl (make crossings).

The short benches below ran once at each crossing of process, supply,
temperature and passives that the specification's ranges allow, on the
extracted layout of rgc and vga and the schematic of the other blocks.
Where a row names temperatures, its bench ran at -40, 27 and 105 °C and the
table gives the span of its values. The limits are those of the rows that
the benches serve.

The crossings are the following.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
   * - ff_lowv_hot
     - fast, 1.62 V, 105 °C
   * - ss_highv_cold
     - slow, 1.98 V, -40 °C
   * - ss_rc_low
     - slow, 1.62 V, -40 °C, res and cap low
   * - ff_rc_high
     - fast, 1.98 V, 105 °C, res and cap high

The figures of each bench follow.

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - Figure
     - Limit
     - ff_lowv_hot
     - ss_highv_cold
     - ss_rc_low
     - ff_rc_high
   * - ac (rgc, vga, ssf chain)
     - zt_db
     - at least 97
     - 97.86
     - 102.4
     - 98.85
     - 101.7
   * - ac (rgc, vga, ssf chain)
     - phase_deg
     - -15 to 15
     - -4.574 to -1.829
     - -7.9 to -3.203
     - -0.2938 to 2.399
     - -12.67 to -7.797
   * - loops (local loops)
     - pm_deg
     - at least 45
     - 60.24 to 83.49
     - 47.97 to 81.93
     - 51.13 to 80.34
     - 57.61 to 81.81
   * - vgalin (vga)
     - rise_db
     - at most 0
     - 0.002714 (misses)
     - 0.008625 (misses)
     - -0.008112
     - 0.07641 (misses)
   * - ssfzin (ssf)
     - re_min_kohm
     - at least 0
     - 19.74
     - 8.569
     - 7.415
     - 24.59
   * - detector (agc)
     - err_pct
     - -8 to 8
     - 0.2119 to 2.302
     - -2.25 to 0.9937
     - -1.851 to 0.9009
     - -0.02367 to 2.396
   * - detector (agc)
     - okrise_pct
     - 80 to 90
     - 82.68 to 83.49
     - 84.53 to 85.08
     - 81.8 to 82.76
     - 85.55 to 85.99
   * - detector (agc)
     - okfall_pct
     - 70 to 80
     - 75.27 to 76.53
     - 75.85 to 77.13
     - 74.49 to 75.62
     - 76.71 to 78.05
   * - biasstart (bias)
     - ibias_ua
     - at least 2
     - 13.47 to 13.47
     - 7.292 to 7.477
     - 10.04 to 10.07
     - 9.751 to 9.751
   * - biasstart (bias)
     - ok_pct
     - at least 60
     - 74.53 to 97.59
     - 77.63 to 97.22
     - 74.85 to 98.67
     - 69.65 to 92.85
   * - startup (analog core)
     - t90_us
     - at most 15
     - 2.818
     - 8.3
     - 2.758
     - 1.988

The figures outside the limits of their rows are listed below. Each
stands in signoff/pending under a key that starts with crossing.

- rise_db of vgalin at ff_lowv_hot (0.002714)
- rise_db of vgalin at ss_highv_cold (0.008625)
- rise_db of vgalin at ff_rc_high (0.07641)
