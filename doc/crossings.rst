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
     - 95.79 (misses)
     - 101.8
     - 98.08
     - 100.4
   * - ac (rgc, vga, ssf chain)
     - phase_deg
     - -15 to 15
     - -7.591 to -5.499
     - -6.643 to -2.208
     - 0.9561 to 3.406
     - -14.42 to -10.33
   * - loops (local loops)
     - pm_deg
     - at least 45
     - 70.01 to 135
     - 49.74 to 87.26
     - 53.68 to 86.31
     - 62.91 to 100.1
   * - vgalin (vga)
     - rise_db
     - at most 0
     - -0.0183
     - 0.0005204 (misses)
     - -0.006204
     - -0.01127
   * - ssfzin (ssf)
     - re_min_kohm
     - at least 0
     - 36.69
     - 21.92
     - 19.1
     - 40.1
   * - detector (agc)
     - err_pct
     - -8 to 8
     - -5.085 to 11.26 (misses)
     - -7.342 to 3.264
     - -6.365 to 5.366
     - -6.398 to 6.403
   * - detector (agc)
     - okrise_pct
     - 80 to 90
     - 83.87 to 84.84
     - 84.57 to 86.37
     - 81.58 to 84.1
     - 85.62 to 87.26
   * - detector (agc)
     - okfall_pct
     - 70 to 80
     - 75.79 to 77.21
     - 74.59 to 77.9
     - 72.78 to 76.31
     - 75.36 to 78.82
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
   * - startup (whole circuit)
     - t90_us
     - at most 15
     - 3.49
     - 7.627
     - 2.98
     - 2.212

The figures outside the limits of their rows are listed below. Each
stands in signoff/pending under a key that starts with crossing.

- zt_db of ac at ff_lowv_hot (95.79)
- rise_db of vgalin at ss_highv_cold (0.0005204)
- err_pct of detector at ff_lowv_hot (-5.085 to 11.26)
