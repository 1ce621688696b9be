.. The tables of sections 5 and 7 are written by scripts/datasheet.tcl
   (make datasheet) from each configuration's spec/values.csv and from
   signoff/pending. Edit doc/datasheet.template.rst, not this file.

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
     - 97.179
     - 99.617
     - 101.22
     - ≥ 97
     - dBOhm
     - ac, schematic
   * - Amplifier phase at 17.93 MHz over the regulated gain range
     - -14.293
     - -6.6173 / -3.3014
     - 3.9271
     - ≥ -15, ≤ 15
     - deg
     - ac, schematic
   * - Input-referred current noise at 17.93 MHz, maximum gain
     - 4.3964
     - 4.961
     - 5.5544
     - ≤ 10
     - pA/rtHz
     - noise, schematic
   * - Regulated differential peak amplitude at the drive electrodes
     - 290.54
     - 300.62 / 303.77
     - 304.19
     - ≥ 240, ≤ 360
     - mV
     - osc, schematic
   * - Regulated amplitude over mismatch, typical corner
     - 289.93
     - none
     - 321.51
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
     - 17.92
     - 17.921 / 17.923
     - 17.923
     - ≥ 17.912, ≤ 17.948
     - MHz
     - osc, schematic
   * - Supply ramp to 90% of regulated amplitude, 8.8 kOhm branch
     - 2.3732
     - 2.3732
     - 2.9301
     - ≤ 15
     - us
     - startup, schematic
   * - Gain-control loop phase margin
     - 64.424
     - 64.424 / 66.547
     - 74.186
     - ≥ 45
     - deg
     - agcstep, schematic
   * - Phase margin of every common-mode and local feedback loop
     - 53.631
     - 56.386 / 56.387 / 66.589 / 66.774 / 77.242 / 88.802
     - 99.396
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
     - 2.6148
     - 2.6148 / 2.6386
     - 2.6386
     - ≤ 3.6
     - mW
     - osc, schematic
   * - Model regulated amplitude against the transistors
     - 1.887
     - 1.887 / 2.8586
     - 7.1959
     - ≤ 10
     - %
     - model, schematic
   * - Phase noise at 1 kHz offset, 35 kOhm, model estimate from .noise (stretch, gates nothing)
     - -122.7
     - -122.08
     - -121.19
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
     - 0.88387
     - 1.0574 / 2.7742
     - 4.1572
     - ≤ 10
     - %
     - osc, schematic
   * - Duty cycle of clk into 100 fF
     - 49.409
     - 49.694 / 49.767
     - 49.882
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
     - 0.065721
     - 0.065721 / 0.089381
     - 0.14828
     - ≤ 2
     - %
     - osc, schematic
   * - Regulated amplitude after en is pulsed low and high again
     - 290.02
     - 299.42
     - 301.63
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
     - 1.4178e-07
     - 1.5828e-06
     - 1.5828e-06
     - ≤ 0.1
     - vdd
     - enpulse, schematic
   * - clk held low while en is low
     - 5.5256e-10
     - 1.1734e-07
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
     - -6.7302
     - -4.6692 / -3.2181 / -0.24225
     - 6.6736
     - ≥ -8, ≤ 8
     - %
     - detector, schematic
   * - Amplitude at which amp_ok rises, against the regulated amplitude
     - 83.251
     - 84.841
     - 85.861
     - ≥ 80, ≤ 90
     - %
     - detector, schematic
   * - Amplitude at which amp_ok falls, against the regulated amplitude
     - 72.984
     - 76.333
     - 78.63
     - ≥ 70, ≤ 80
     - %
     - detector, schematic
   * - Rise of the chain gain with amplitude at both regulated points
     - -0.0096993
     - -0.008662
     - 0.0086481
     - ≤ 0
     - dB
     - vgalin, schematic
   * - Smallest real part of the ssf input impedance up to 300 MHz
     - 25.332
     - 27.365
     - 31.083
     - ≥ 0
     - kOhm
     - ssfzin, schematic
   * - Pulling at full Q by the loop phase at the regulated gain, model
     - 0.035286
     - 0.050793 / 0.074176
     - 0.096652
     - ≤ 0.25
     - ppm
     - model, schematic
   * - Regulated amplitude at full Q from the resonator's thermal current, model
     - 287.19
     - 308.09 / 308.1
     - 309.94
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

7. Rows not met
===============

The rows below stand in ``signoff/pending`` with their reasons and best
figures.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason and best figure
   * - ``phasetia:spec:vga_expansion``
     - chain gain rises +0.0086 dB at ss_cold (vgalin, extracted rgc and vga, sign-off run), from the ssf gain step at the 91.0 dBOhm point at 60 mV; met at tt and ff_hot; three attempts in design note 5
   * - ``crossing:ff_lowv_hot:transimpedance``
     - zt_db 95.79 dBOhm at fast, 1.62 V, 105 °C (make crossings, extracted rgc and vga), against 97; the vga maximum gain falls with the supply at fast and hot
   * - ``crossing:ff_lowv_hot:detector_reading``
     - err_pct up to +11.3% at fast, 1.62 V (make crossings, schematic agc), against ±8%
   * - ``crossing:ss_highv_cold:vga_expansion``
     - rise_db +0.0005 dB at slow, 1.98 V, -40 °C (make crossings, extracted vga), against 0; the ssf gain step of design note 5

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
