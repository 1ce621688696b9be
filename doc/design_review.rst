=============
Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and ran no simulation. The table below
keeps each finding with its failing case, severity, fix and the test or run
that covers it. Runs not yet written are named as pending.
Section 2 holds the cases found when the first leaf cells were simulated,
and section 3 those of a second reading of the plan.

1. Review of the plan
=====================

The findings of the plan's review are listed below.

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
     - Detector bench at 240, 300 and 360 mV and −40, 27 and 105 °C within ±8% (row ``detector_reading``)
   * - 2
     - Hardening defined against the 3-dB bandwidth follows q and moves the Q-200 oscillator to 18.33 MHz
     - Misses oscillation
     - Hardening in absolute terms, independent of q
     - Resonator bench, 10 Hz at 100 mV on 8.8 kΩ at both q (``make test``)
   * - 3
     - The second-order margin relation reads 13 to 20° low for a loop with a zero below crossover, and one crossover band cannot serve both branches
     - Misses agc_margin
     - Margin by injection of tones in series with vctrl, crossover window, vga slope within 2:1
     - Tests of ``scripts/measure.tcl`` on a synthetic type-2 loop with 60° and 45° margins (``make test``); agcstep bench at both branches and every corner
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
     - Resonator bench, current within 5% of i0 after 0.1 µs (``make test``)
   * - 7
     - No power-on reset with en tied high, so vctrl starts at 0 V and ready can hold stale
     - Misses startup and logic_bench
     - ``en_int`` from en and bias_ok, integrator capacitor to vdd, asynchronous clear of the logic
     - startup bench with en tied to vdd; logic bench (pending with the ctrl logic)
   * - 8
     - The CPU budget left out the planted faults
     - Margin
     - Budget restated as about 21 minutes on 8 cores
     - CI wall time printed by ``.ci/run``

2. Review of the first leaf cells
=================================

The first-cut leaf cells were simulated block by block at tt, ss_cold and
ff_hot. The cases that failed there are listed below with their fixes.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - The vga common-mode loop oscillates at 67 to 116 MHz at every corner, with 35 to 39 dB of loop gain and no dominant pole, and sends 0.4 V p-p of common mode to the drive pins
     - Serious
     - A fifth of the load current steered by the loop, a degenerated sensing pair and a dominant pole at the sensed node
     - loops bench (``cm``); osc prints the drive common mode (row ``drive_common_mode``, at most 10%)
   * - 10
     - The ssf local loop oscillates at 63 to 72 MHz when the vga drives it, and its input resistance is negative from 63 to 251 MHz
     - Serious
     - Resistive load at the follower's drain node, gate stoppers and a narrower follower
     - loops bench (``xp``, ``xn``) with the vga as source; ssfzin bench (row ``ssf_input_resistance``)
   * - 11
     - At the 8.8 kΩ point the vga gain rises by 4 dB from 10 to 300 mV, because the triode device sits in weak inversion
     - Serious
     - Degeneration split into native segments on staggered gates, each in strong inversion where it carries the gain (design note 5). A rise of 0.012 dB at ss_cold, from the ssf, is left open after three attempts
     - vgalin bench at both regulated points (row ``vga_expansion``, in ``signoff/pending``)
   * - 12
     - At ss_cold the rgc cascode leaves saturation at the regulated amplitude, because its load resistors carry the whole 147 µA
     - Misses amplitude and distortion at ss_cold
     - PMOS sources carry part of the cascode current, the resistors keep the transimpedance
     - osc prints the rgc distortion (row ``rgc_distortion``, at most 2%)
   * - 13
     - The rgc booster loop has 37 to 38° of margin
     - Misses loop_margin
     - Lead-lag network on the booster outputs
     - loops bench (``gbp``, ``gbn``)
   * - 14
     - ``bias_ok`` rises at 11 to 24% of the bias current, and ``en_int`` glitches for 55 ns on a 1 µs ramp
     - Logic starts before the bias is up
     - Comparator against a degenerated replica of the reference, supply detector, clamps and capacitors on the logic nodes
     - biasstart (rows ``bias_ok_current`` and ``en_int_glitch``)
   * - 15
     - ``amp_ok`` stays high at 200 mV, its thresholds at 62 to 83% of the regulated amplitude
     - ready would rise at the wrong amplitude
     - Taps placed for the detector's measured gain and the comparator's lag
     - detector bench ramps the amplitude up and down (rows ``amp_ok_rise`` and ``amp_ok_fall``)
   * - 16
     - ``vctrl`` winds up to vdd while disabled and needs up to 3.9 µs to return
     - Start-up overshoot
     - ``vctrl`` parked at 0.72 of vdd while ``en_int`` is low
     - startup prints the peak amplitude next to t90; enpulse prints ``vctrl`` while disabled
   * - 17
     - The ac and noise benches fed the chain from ideal 10 µA sources and a divider
     - Hides the 7 to 14 µA spread of the real bias
     - Both benches instantiate the top-level core with its bias cell, and drive ``vctrl`` alone through 10 kΩ
     - ac, noise

3. Second reading of the plan
=============================

Two more cases came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - A 2% droop limit on the detector fixes its release current and puts its pole near 0.5 MHz at 105 °C, where the gain-control loop needs 3 MHz, so the loop would keep only about 20° of margin
     - Misses agc_margin
     - The droop limit is dropped; the release current is set for a pole of at least 3 MHz at 105 °C and the ripple is taken into the replica ratio
     - Detector bench (pole and reading at −40, 27 and 105 °C); agcstep
   * - 19
     - No bench measures ``clk`` or ``amp_ok`` on transistors or toggles ``en``, so a stuck clock, swapped comparator inputs or a broken power-down would pass every row
     - A dead clock output could ship
     - osc measures frequency and duty on ``clk`` into 100 fF and ``amp_ok`` at the end; a transistor run pulses ``en``
     - osc (rows ``oscillation``, ``clk_duty``, ``amp_ok_regulated``); enpulse (rows ``restart_amplitude``, ``restart_amp_ok``, ``disabled_amp_ok``, ``disabled_clk``)
