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

4. Review of the signed-off circuit
===================================

The landed circuit, with every locked row met and the rgc and vga
extracted, was simulated beyond the sign-off corners and its model, layouts
and benches were read. The cases below failed, came within a few percent of
a limit, or showed a figure that is not what it claims. Cases 33 to 38 came
from a reading of the plan's changes that followed; the modes' cases 34 and
36 to 38 belong to the modes and are not repaired here.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The drive overshot to 2.4 to 3.2 times the regulated amplitude on every start and restart, a shunt node of the ssf collapsed, and the amplitude sagged to 62 to 78% before recovering, because ``vctrl`` parked at 1.285 V and the integrator slewed 0.26 V/µs
     - Serious: clipping on every start
     - ``vctrl`` precharged below the regulated points, a clamp from a replica of the control law lowered as the amplitude grows, a ramp to the clamp and a fast attack above 116% of the target (design note 24); the restart peak and one start-up settling stay pending
     - startup (rows ``startup_peak``, ``startup_settling``, both branches, every corner); enpulse (row ``restart_peak``)
   * - 21
     - ``amp_ok`` rose within 1 ns of ``en_int`` with no amplitude, so ``ready`` counted from enable
     - Serious: ``ready`` qualified nothing
     - The hold is emptied, the integrator and ``amp_ok`` held, until a timer about 0.7 µs after ``en_int`` has ended (design note 25)
     - osc (row ``amp_ok_qualified``: first rise of ``amp_ok`` after the drive first reaches the lowest threshold)
   * - 22
     - At fast, 1.62 V, 105 °C the ssf follower entered triode on the crest, the vga pair and sinks kept under 50 mV at the crest, and the drive common mode reached 9.4% at slow, 1.62 V, 105 °C
     - Margin at the crossings
     - The ssf's gate feeds return to a divider less a follower replica, which holds the drive common mode near 1.0 V at 1.62 V; the wider vga sinks wait for the vga layout (design note 30)
     - ``make crossings`` prints the smallest Vds − Vdsat of the signal path at the crest and the drive common mode (``doc/crossings.rst``)
   * - 23
     - Supply ripple moved the clock about 6 ps and the amplitude 0.8% per mV above the gain-control crossover, because the integrator capacitor returned to vdd
     - Serious for a PLL reference
     - The integrator capacitor returns to vss
     - supply bench, 10 mV at 100 kHz and 1 MHz on the closed loop (row ``supply_phase``, every corner)
   * - 24
     - The model's loop phase was 4.7 to 6.5° short of the transistors' frequency
     - Serious: full-Q pulling understated
     - The model's frequency and growth come from the loop impedance that the motional branch sees, pads, electrodes and feedthrough included (design note 26)
     - model bench (row ``model_frequency``, 44 ppm, every corner and branch)
   * - 25
     - The full-Q figures were read 20 ms after t90, before the motional current (2Q/ω0 = 15.8 ms) and the frequency had settled
     - Figures read early
     - The full-Q run goes on 95 ms past t90 and prints the time after which the frequency stays within 0.01 ppm; a frequency still moving 1 ms before the end fails the bench
     - model bench (``fullq_fsettle_ms``)
   * - 26
     - The model's built-in defaults dated from before the last ssf and vga changes, and its clock threshold came from no block run
     - Stale model for a chip team
     - ``make defaults`` writes ``model/phasetia_defaults.svh`` from the model bench at tt; the clock threshold is read in the chain run
     - model bench (row ``model_defaults``, 2% at tt)
   * - 27
     - The vga's halves were not mirror images and its tails, loads and the rgc sinks were laid out AAAABBBB or AABB; matched nets differed by up to 6% (15.8% on the vga's common-mode pair)
     - Offset and feedthrough imbalance
     - Mirror-image halves, A B B A islands, interleaved tails, loads, sinks and PMOS sources (design notes 27 and 35)
     - symmetry bench on the extracted netlist (row ``layout_symmetry``, 2%)
   * - 28
     - vgalin judged the crest while the gain control acts on the fundamental (+0.068 dB where the crest read +0.048)
     - Row judged on the wrong figure
     - vgalin reads the fundamental over whole periods; a longer control device was tried on the schematic and waits for the vga layout, so the row stays pending (design note 31)
     - vgalin (row ``vga_expansion``)
   * - 29
     - The bias current spans 6.6 to 14.9 µA over every combination, wider than the 6.9 to 14.2 µA quoted
     - Datasheet
     - The datasheet quotes the full spread
     - ``make biasspread`` (``doc/bias_spread.rst``, 6.62 to 14.94 µA over 135 runs)
   * - 30
     - osc's ``hf_dbc`` was set by the third harmonic, so a parasitic oscillation below it would pass
     - A parasitic could ship
     - osc prints the largest line above 30 MHz that is no harmonic of the oscillation
     - osc (row ``parasitic_line``, −60 dBc)
   * - 31
     - agcstep's tones were octave-related, so the detector's second-order products landed on other tones
     - Margin read wrong
     - Tones on odd multiples of 50 kHz, and the tones and drift line fitted in one step (design note 28)
     - agcstep; ``tests/measure.test`` margin tests on a synthetic loop with these tones
   * - 32
     - The resonator's ``rnl`` was documented as the rise of Rm at the reference displacement while the loop saw a quarter of it, and could not be negative
     - Bench model misleads
     - ``rnl`` acts on the square of the displacement's amplitude, so a sinusoid sees rm·(1 + rnl) exactly, either sign
     - resonator bench (Rm at the reference displacement with rnl of +0.3 and −0.3)
   * - 33
     - A park level alone is lost before the amplitude arrives, and the overshoot returns
     - Serious
     - The clamp of case 20 until ``amp_ok`` first rises
     - startup, both branches, every corner
   * - 35
     - A frequency agreement of a few ppm is below the benches' own error: steps of 0.5 ns shorten the period by 264 ppm
     - Figure not what it claims
     - The transistors' frequency is read over a window of steps under 0.05 ns, whose largest step the bench checks; the resonator alone rings within 3 ppm of its damped frequency at a fixed 0.05 ns step
     - model bench; resonator bench (``ring_error_ppm``)
   * - 36
     - Start-up time, start-up peaks and the en pin described the circuit before design note 24; three pending rows were left out
     - Datasheet misleads
     - Written from a named run of the present circuit, with start-up conditions in the rows
     - ``make datasheet`` on the sign-off run
