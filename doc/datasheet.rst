.. The tables of sections 5, 6 and 7 are written by scripts/datasheet.tcl
   (make datasheet) from each configuration's spec/values.csv, the logs of
   the startup and model benches and signoff/pending. Edit
   doc/datasheet.template.rst, not this file.

==================
phasetia datasheet
==================

1. Description
==============

phasetia is a fully differential sustaining amplifier with amplitude control
for a 17.93 MHz Lamé-mode capacitive MEMS resonator. It is the reference-clock
source of a SerDes PLL, built on SKY130 at 1.8 V. The motional current
leaves the two sense electrodes and is converted to a voltage by a
regulated-cascode input stage (rgc). A source-degenerated variable-gain
amplifier (vga) sets the loop gain, and a super source follower (ssf) drives
the two drive electrodes. A peak detector and an integrator (agc) hold the
differential drive amplitude at the value that the reference ``vamp``
requests, so the resonator is never overdriven into its spring hardening. A
comparator (clkbuf) squares the drive into the clock ``clk``, and a small
logic block raises ``ready`` once the amplitude has been in range for 256
clock cycles.

2. Block diagram
================

The signal path and the gain-control loop are shown below.

.. code-block:: text

               +--------------------- resonator -----------------------+
               |  sense_p, sense_n                  drive_p, drive_n   |
               v                                                       ^
           +-------+           +-------+   crossed   +-------+         |
           |  rgc  |---------->|  vga  |------------>|  ssf  |---------+
           +-------+           +-------+             +-------+         |
                                   ^ vctrl                             |
                               +-------+   vamp                        |
                               |  agc  |<-------- peak of the drive ---+
                               +-------+                               |
                                   | amp_ok   +------+   +--------+    |
                                   +--------->| ctrl |   | clkbuf |<---+
                                       clk -->+------+   +--------+
                                                 |            |
                                               ready         clk
           bias (constant-gm reference, start-up, bias_ok, en) feeds every block

3. Pins
=======

The pins of the top level ``phasetia`` (``spice/phasetia.spice``) are listed
below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - en
     - input
     - CMOS enable, may be tied to vdd. Inside, ``en_int`` is ``en`` and
       ``bias_ok``; while it is low every bias is off, ``vctrl`` is parked
       near the top of its range and the logic is cleared
   * - vamp
     - input
     - amplitude reference, 0.300 V requests 300 mV peak differential
   * - sense_p, sense_n
     - input
     - sense electrodes, 4 pF each to ground
   * - drive_p, drive_n
     - output
     - drive electrodes, 4 pF each to ground plus the electrode
   * - clk
     - output
     - CMOS clock at the oscillation frequency, 100 fF load
   * - ready
     - output
     - high once ``amp_ok`` has held for 256 ``clk`` cycles, low while
       ``en_int`` or ``amp_ok`` is low

4. Operating conditions
=======================

The figures of section 5 hold under the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - −40
     - 27
     - 105
     - °C
   * - Resonator frequency
     -
     - 17.93
     -
     - MHz
   * - Motional resistance Rm
     - 8.8
     -
     - 35
     - kΩ
   * - Pad and package capacitance, each electrode
     -
     - 4
     -
     - pF
   * - Amplitude reference vamp, through 10 kΩ
     -
     - 0.300
     -
     - V

The corners are tt (1.8 V, 27 °C), ss_cold (slow, 1.62 V, −40 °C, resistors
and capacitors high) and ff_hot (fast, 1.98 V, 105 °C, resistors and
capacitors low). Rows that name temperatures run at −40, 27 and 105 °C at each
corner, and closed-loop rows run on both resonator branches (Rm of 8.8 and
35 kΩ, Q of 200). Mismatch uses 8 fixed seeds at tt.

5. Electrical characteristics
=============================

Every figure below comes from CI's ``signoff run`` of the configuration that
holds its row. In ``signoff/phasetia.toml`` the rgc and the vga are
simulated from their extracted layouts (capacitance only) and the ssf, agc,
bias and clkbuf from their schematics with estimated wire loads, which the
sign-off labels "schematic". The rows of the model bench compare the model
with its own closed-loop transistor run at the same corner. The last rows
come from ``signoff/rgc.toml`` and ``signoff/vga.toml``, on each drawn block
alone.

The table below gives the figures of every row of the sign-off run, with
the least and greatest value over its corners, temperatures, branches and
seeds and the typical value at tt and 27 °C (both branches where there are
two). The last column names the bench and the netlist that made it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Unit
     - Run
   * - Transimpedance at 17.93 MHz, 4 pF per input, maximum gain
     - 98.495
     - 100.55
     - 101.98
     - ≥ 97
     - dBOhm
     - ac, schematic
   * - Amplifier phase at 17.93 MHz over the regulated gain range
     - -12.78
     - -6.4851 / -2.7817
     - 2.0101
     - ≥ -15, ≤ 15
     - deg
     - ac, schematic
   * - Input-referred current noise at 17.93 MHz, maximum gain
     - 4.3956
     - 4.9597
     - 5.552
     - ≤ 10
     - pA/rtHz
     - noise, schematic
   * - Regulated differential peak amplitude at the drive electrodes
     - 278.65
     - 294.16 / 296.38
     - 313.75
     - ≥ 240, ≤ 360
     - mV
     - osc, schematic
   * - Regulated amplitude over mismatch, typical corner
     - 278.32
     - none
     - 314.09
     - ≥ 240, ≤ 360
     - mV
     - osc, schematic
   * - Whole circuit oscillates at the resonator frequency, typical corner
     - 17.921
     - 17.921 / 17.923
     - 17.923
     - ≥ 17.912, ≤ 17.948
     - MHz
     - osc, schematic
   * - Whole circuit oscillates at the resonator frequency
     - 17.919
     - 17.921 / 17.923
     - 17.924
     - ≥ 17.912, ≤ 17.948
     - MHz
     - osc, schematic
   * - Supply ramp to 90% of regulated amplitude, 8.8 kOhm branch
     - 2.2058
     - 2.2058
     - 2.5387
     - ≤ 15
     - us
     - startup, schematic
   * - Gain-control loop phase margin
     - 64.391
     - 64.934 / 67.178
     - 70.316
     - ≥ 45
     - deg
     - agcstep, schematic
   * - Phase margin of every common-mode and local feedback loop
     - 49.698
     - 53.475 / 53.478 / 66.843 / 67.032 / 79.96 / 80.916
     - 84.365
     - ≥ 45
     - deg
     - loops, schematic
   * - Bias output current after fast and slow supply ramps
     - 6.919
     - 9.9343 / 9.9345
     - 14.171
     - ≥ 2
     - uA
     - biasstart, schematic
   * - Supply power while regulating
     - 2.5911
     - 2.5911 / 2.6147
     - 2.6147
     - ≤ 3.6
     - mW
     - osc, schematic
   * - Model regulated amplitude against the transistors
     - 1.5465
     - 1.5465 / 1.6942
     - 6.9849
     - ≤ 10
     - %
     - model, schematic
   * - Phase noise at 1 kHz offset, 35 kOhm, model estimate from .noise (stretch, gates nothing)
     - -121.94
     - -121.53
     - -120.97
     - ≤ -100
     - dBc/Hz
     - model, schematic
   * - Self-checking logic bench and reset test failures
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - logicbench, configured
   * - Setup and hold slack of the logic at the slow and fast corners
     - 0.1038
     - 0.1038
     - 0.1038
     - ≥ 0
     - ns
     - flow, configured
   * - Routing and DRC violations of the logic
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - flow, configured
   * - Common-mode swing at the drive pins against the differential amplitude
     - 0.37495
     - 0.37495 / 2.094
     - 3.6418
     - ≤ 10
     - %
     - osc, schematic
   * - Duty cycle of clk into 100 fF
     - 49.391
     - 49.675 / 49.766
     - 49.879
     - ≥ 45, ≤ 55
     - %
     - osc, schematic
   * - amp_ok high at the end of the closed-loop run
     - 1
     - 1
     - 1
     - ≥ 0.9
     - vdd
     - osc, schematic
   * - ready high at the end of the closed-loop run
     - 1
     - 1
     - 1
     - ≥ 0.9
     - vdd
     - osc, schematic
   * - Distortion of the rgc output at the regulated amplitude
     - 0.054728
     - 0.054728 / 0.078805
     - 0.13192
     - ≤ 2
     - %
     - osc, schematic
   * - Regulated amplitude after en is pulsed low and high again
     - 278.12
     - 292.94
     - 312.19
     - ≥ 240, ≤ 360
     - mV
     - enpulse, schematic
   * - amp_ok high again after the en pulse
     - 1
     - 1
     - 1
     - ≥ 0.9
     - vdd
     - enpulse, schematic
   * - amp_ok low while en is low
     - 3.4544e-09
     - 1.5996e-06
     - 1.5996e-06
     - ≤ 0.1
     - vdd
     - enpulse, schematic
   * - clk held low while en is low
     - 6.254e-10
     - 1.1736e-07
     - 7.3132e-05
     - ≤ 0.1
     - vdd
     - enpulse, schematic
   * - ready low while en is low (the pulse comes before ready first rises; a fall from high is in the logic bench)
     - 1.7573e-09
     - 2.5956e-09
     - 1.9359e-07
     - ≤ 0.1
     - vdd
     - enpulse, schematic
   * - Bias output current when bias_ok rises, against its final value
     - 70.973
     - 72.212 / 99.653
     - 99.653
     - ≥ 60
     - %
     - biasstart, schematic
   * - Highest en_int before bias_ok rises
     - 0.0065019
     - 0.0066859 / 0.012616
     - 0.2286
     - ≤ 0.3
     - V
     - biasstart, schematic
   * - Detector reading at 240, 300 and 360 mV against the true amplitude
     - -1.5323
     - -0.95608 / -0.3123 / 0.72303
     - 1.7533
     - ≥ -8, ≤ 8
     - %
     - detector, schematic
   * - Amplitude at which amp_ok rises, against the regulated amplitude
     - 83.287
     - 83.983
     - 84.558
     - ≥ 80, ≤ 90
     - %
     - detector, schematic
   * - Amplitude at which amp_ok falls, against the regulated amplitude
     - 74.461
     - 76.348
     - 77.961
     - ≥ 70, ≤ 80
     - %
     - detector, schematic
   * - Rise of the chain gain with amplitude at both regulated points
     - -0.015337
     - -0.0029906
     - 0.048381
     - ≤ 0
     - dB
     - vgalin, schematic
   * - Smallest real part of the ssf input impedance up to 300 MHz
     - 8.8588
     - 13.983
     - 19.301
     - ≥ 0
     - kOhm
     - ssfzin, schematic
   * - Pulling at full Q by the loop phase at the regulated gain, model
     - 0.020364
     - 0.047232 / 0.073454
     - 0.10624
     - ≤ 0.25
     - ppm
     - model, schematic
   * - Regulated amplitude at full Q from the resonator's thermal current, model
     - 295.49
     - 299.79 / 299.8
     - 299.8
     - ≥ 240, ≤ 360
     - mV
     - model, schematic
   * - Input-referred current noise of the rgc at 17.93 MHz, 4 pF per input, vga input as load, ibias over the bias cell's range, against the rgc share of the noise budget
     - 4.3311
     - 4.574 / 5.3039
     - 5.5281
     - ≤ 7
     - pA/rtHz
     - rgcnoise, layout
   * - Gain of the vga at 17.93 MHz at maximum control, rgc output as source, ssf input as load, ibias as the bias cell gives it, against the worst-case maximum of the gain budget
     - 20.904
     - 21.583
     - 22.013
     - ≥ 20
     - dB
     - vgagain, layout

6. Real-number model
====================

``model/phasetia.sv`` is a real-number SystemVerilog model with the pins of
the top level (``vamp`` a real, and the drive amplitude as the real output
``vdrive``) and the resonator's ``rm`` and ``q`` as parameters. It follows
the envelope of the motional current,

.. code-block:: text

   2 lm d(im)/dt = (zt(vctrl) cos(phi(vctrl)) - rm - rin - rout) im,   lm = q rm / w0

with the drive amplitude ``(zt - rout) im``, a detector table with its pole,
the integrator's gm/C, the ``amp_ok`` thresholds, the bias start time and the
output clipping. The clock runs at ``f0 (1 + phi / (2 q) + kappa x^2)``, which
carries the pulling by the loop phase and the resonator's hardening. At high
Q the model takes coarse steps while only the envelope moves, so full-Q
start-up (tens of milliseconds) and gain-control settling run in seconds.
The ready logic ``rtl/phasetia_ctrl.sv`` is instantiated inside, so ``ready``
behaves as on silicon.

A chip team compiles the model with the logic, for example
``iverilog -g2012 model/phasetia.sv rtl/phasetia_ctrl.sv top.sv``. Without a
parameter file the model uses the tables of the model bench at tt
(schematic). The parameter ``params`` names a file written by the model bench
(``model_params.txt`` in its run folder) to take the tables of another corner.
The model's phase-noise figure is Leeson's expression with the amplifier's
input-referred noise from .noise at the operating gain, the resonator's own
noise and the loaded Q. It is an estimate, because ngspice has no periodic
noise analysis.

The model bench runs, at each corner and branch, the block simulations that
give the model its parameters, the model at Q 200 and at full Q, and its own
closed-loop transistor run. ``model_agreement`` compares the regulated
amplitude of the model and of the transistors at Q 200.

At Q 200 the envelope grows within microseconds, faster than the gain
control can pull ``vctrl`` down from its parked value, so the drive
overshoots for a few microseconds. At full Q the envelope grows over tens of
milliseconds, and the gain control follows it, so the resonator is not
overdriven during start-up.

The table below gives the largest drive amplitude during start-up and the
regulated one, in mV, from the sign-off run's startup bench (transistors,
extracted rgc and vga, Q 200, 8.8 kΩ only) and model bench (model at Q 200
and at full Q).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rm (kΩ)
     - Transistors, Q 200
     - Model, Q 200
     - Model, full Q
   * - tt
     - 8.8
     - 839 / 294
     - 862 / 300
     - 300.8 / 299.8
   * - tt
     - 35
     - not run
     - 997 / 300
     - 300.0 / 299.8
   * - ss_cold
     - 8.8
     - 692 / 279
     - 615 / 295
     - 296.7 / 295.5
   * - ss_cold
     - 35
     - not run
     - 760 / 295
     - 295.7 / 295.5
   * - ff_hot
     - 8.8
     - 866 / 314
     - 1014 / 298
     - 298.5 / 297.7
   * - ff_hot
     - 35
     - not run
     - 1089 / 298
     - 297.8 / 297.7

7. Rows not met
===============

The rows below stand in ``signoff/pending`` with their reasons and best
figures.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason and best figure
   * - ``phasetia:spec:vga_expansion``
     - chain gain rises +0.048 dB at ss_cold (vgalin, extracted rgc and vga, sign-off run), from the vga at the 79.3 dBOhm point, where the ssf of design note 20 puts the regulated points at a lower vctrl; met at tt and ff_hot; three attempts in design note 5
   * - ``phasetia:faults:agc_tap_resistor``
     - R6 drawn 8.4 um for 4.8 um moves the detector reading by only -3.4 to -0.8% at tt (detector bench with the fault), inside the +-8% of detector_reading, so no row catches it since the detector of design note 21; agc_tap_decade is caught
   * - ``crossing:ff_lowv_hot:vga_expansion``
     - rise_db +0.0027 dB at fast, 1.62 V, 105 °C (make crossings, extracted vga), against 0; the vga at the lower regulated vctrl of design note 20
   * - ``crossing:ss_highv_cold:vga_expansion``
     - rise_db +0.0086 dB at slow, 1.98 V, -40 °C (make crossings, extracted vga), against 0; the vga at the lower regulated vctrl of design note 20
   * - ``crossing:ff_rc_high:vga_expansion``
     - rise_db +0.076 dB at fast, 1.98 V, 105 °C, res and cap high (make crossings, extracted vga), against 0; the vga at the lower regulated vctrl of design note 20

8. Layout
=========

The rgc and the vga are drawn by Magic Tcl scripts (``layout/rgc.tcl``,
``layout/vga.tcl``) with their input pairs in common-centroid rows, dummies at
the row ends and guard rings. The extracted netlists (capacitance only)
replace the schematics of these two blocks in every bench of section 5.

.. image:: rgc_layout.png

.. image:: vga_layout.png

9. Curves
=========

Transimpedance against ``vctrl`` at the three corners (ac bench), the
start-up envelope of the transistors and of the model, and the regulated
amplitude against Rm (model, with the two transistor points) are shown below.
``scripts/plots.tcl`` (``make plots``) draws them from the runs named in
each plot's title.

.. image:: zt_vctrl.png

.. image:: startup.png

.. image:: amplitude_rm.png
