=============
Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and ran no simulation. The table below
keeps each finding with its failing case, severity, fix and the test or run
that covers it. Runs not yet written are named as pending.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A source-follower rectifier recharges only near the crest and reads 40 to 90 mV short, so the loop would regulate at 400 to 450 mV
     - Misses amplitude at every corner
     - Weak-inversion rectifier and replica, replica density raised by the peak-to-mean ratio, constant-current release
     - Detector bench at 240, 300 and 360 mV and −40, 27 and 105 °C within ±8% (pending)
   * - 2
     - Hardening defined against the 3-dB bandwidth follows q and moves the Q-200 oscillator to 18.33 MHz
     - Misses oscillation
     - Hardening in absolute terms, independent of q
     - Resonator bench, 10 Hz at 100 mV on 8.8 kΩ at both q (pending in CI)
   * - 3
     - The second-order margin relation reads 13 to 20° low for a loop with a zero below crossover, and one crossover band cannot serve both branches
     - Misses agc_margin
     - Margin by injection of tones in series with vctrl, crossover window, vga slope within 2:1
     - Tests of ``scripts/measure.tcl`` on a synthetic type-2 loop with 60° and 45° margins (run in ``make test``); agcstep bench (pending)
   * - 4
     - A lead capacitor across the variable degeneration gives +51° at the 8.8 kΩ point, and an ac bench at maximum gain would hide it
     - Misses phase, hides the miss
     - No capacitor across the degeneration; ac drives vctrl through a resistor to both regulated points
     - ac bench, phase at 79.3 and 91.0 dBΩ at every corner and temperature
   * - 5
     - res_xhigh_po spread and the follower's body effect leave 96.3 dBΩ
     - Misses transimpedance
     - res_high_po throughout, follower body tied to its source
     - ac bench at every corner and temperature, minimum gain printed as ``zt_min_db``
   * - 6
     - OpenVAF ignores the initial condition of ``idt``, so a symmetric bench starts from round-off
     - Blocks the closed-loop benches
     - The motional state of each half is a terminal set by ``.ic``
     - Resonator bench, current within 5% of i0 after 0.1 µs (pending in CI)
   * - 7
     - No power-on reset with en tied high, so vctrl starts at 0 V and ready can hold stale
     - Misses startup and logic_bench
     - ``en_int`` from en and bias_ok, integrator capacitor to vdd, asynchronous clear of the logic
     - startup bench with en tied to vdd (pending); logic bench (pending)
   * - 8
     - The CPU budget left out the planted faults
     - Margin
     - Budget restated as about 21 minutes on 8 cores
     - CI wall time printed by ``.ci/run``
