.. The tables of sections 5, 6 and 7 are written by scripts/datasheet.tcl
   (make datasheet) from each configuration's spec/values.csv, the logs of
   the startup, supply and model benches and signoff/pending. Edit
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
       ``bias_ok``. While it is low, ``vctrl`` is held below its regulated
       points, ``clk`` and ``amp_ok`` are held low, the amplifier stops
       sustaining the oscillation, which decays at the resonator's own
       rate, and the logic is cleared. ``en`` low is no power-down: the
       supply current does not fall to zero (no run of the project
       measures it with ``en`` low)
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

Every figure of sections 5 and 6 comes from one sign-off run, ``signoff run``
of each configuration in ``signoff/`` as ``make test`` makes it, on a
checkout of commit ce990f8, finished on 2026-12-24, unless the words beside it
name another run.

That circuit carries the repairs of design notes 24 to 35, among them the
gain control's start and restart: ``vctrl`` precharged below the regulated
points, the clamp, the ramp, the settling timer and the attack. In
``signoff/phasetia.toml`` the rgc and the vga are
simulated from their extracted layouts (capacitance only) and the ssf, agc,
bias and clkbuf from their schematics with estimated wire loads, which the
sign-off labels "schematic". The rows of the model bench compare the model
with its own closed-loop transistor run at the same corner. The last rows
come from ``signoff/rgc.toml`` and ``signoff/vga.toml``, on each drawn block
alone.

The figures of the start-up and restart rows were taken under the
conditions that follow their names in the table, those of the startup and
enpulse benches. Section 7 lists the rows that are not met.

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
     - 98.676
     - 100.59
     - 101.98
     - ≥ 97
     - dBOhm
     - ac, schematic
   * - Amplifier phase at 17.93 MHz over the regulated gain range
     - -12.685
     - -6.5336 / -2.6997
     - 2.109
     - ≥ -15, ≤ 15
     - deg
     - ac, schematic
   * - Input-referred current noise at 17.93 MHz, maximum gain
     - 4.3372
     - 4.9169
     - 5.5195
     - ≤ 10
     - pA/rtHz
     - noise, schematic
   * - Regulated differential peak amplitude at the drive electrodes
     - 277.59
     - 293.41 / 296.04
     - 321.36
     - ≥ 240, ≤ 360
     - mV
     - osc, schematic
   * - Regulated amplitude over mismatch, typical corner
     - 285.5
     - none
     - 312.29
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
     - 17.925
     - ≥ 17.912, ≤ 17.948
     - MHz
     - osc, schematic
   * - Supply ramp to 90% of regulated amplitude, 8.8 kOhm branch (from the start of a 1 µs supply ramp, en tied to vdd through 1 kΩ, 0.1 µA initial motional current, Q 200)
     - 5.2167
     - 5.7227
     - 6.0601
     - ≤ 15
     - us
     - startup, schematic
   * - Gain-control loop phase margin
     - 61.176
     - 64.764 / 65.178
     - 68.558
     - ≥ 45
     - deg
     - agcstep, schematic
   * - Phase margin of every common-mode and local feedback loop
     - 49.963
     - 52.604 / 52.614 / 67.074 / 67.081 / 77.192 / 80.916
     - 82.45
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
     - 2.6192
     - 2.6192 / 2.6553
     - 2.6553
     - ≤ 3.6
     - mW
     - osc, schematic
   * - Model regulated amplitude against the transistors
     - 0.97685
     - 0.97685 / 1.8959
     - 9.3866
     - ≤ 10
     - %
     - model, schematic
   * - Phase noise at 1 kHz offset, 35 kOhm, model estimate from .noise (stretch, gates nothing)
     - -124.14
     - -123.57
     - -122.66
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
     - 0.33776
     - 0.33776 / 2.0191
     - 3.6635
     - ≤ 10
     - %
     - osc, schematic
   * - Duty cycle of clk into 100 fF
     - 49.474
     - 49.727 / 49.755
     - 49.858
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
   * - ready high after start-up, as en falls (whole IP with the ready logic)
     - 1
     - 1
     - 1
     - ≥ 0.9
     - vdd
     - enpulse, schematic
   * - Distortion of the rgc output at the regulated amplitude
     - 0.031992
     - 0.04095 / 0.070699
     - 0.11995
     - ≤ 2
     - %
     - osc, schematic
   * - First rise of amp_ok after the drive first reaches the lowest amp_ok threshold
     - 0.17463
     - 0.23453 / 1.6417
     - 1.6417
     - ≥ 0
     - us
     - osc, schematic
   * - Largest drive amplitude on the way to regulation, against the regulated amplitude (1 µs supply ramp, en tied to vdd through 1 kΩ, 0.1 µA initial motional current, Q 200)
     - 1.059
     - 1.059 / 1.3481
     - 1.4506
     - ≤ 1.5
     - 
     - startup, schematic
   * - Supply ramp to a drive amplitude that stays within 10% of its final value (from the start of a 1 µs supply ramp, en tied to vdd through 1 kΩ, 0.1 µA initial motional current, Q 200)
     - 5.2167
     - 9.2941 / 11.861
     - 15.325
     - ≤ 15
     - us
     - startup, schematic
   * - Largest drive amplitude after en returns high, against the regulated amplitude (en low for 2 µs after ready has risen, with the resonator oscillating, 8.8 kΩ, Q 200; longer times low are not run)
     - 1.1982
     - 1.4802
     - 1.5338
     - ≤ 1.5
     - 
     - enpulse, schematic
   * - Regulated amplitude after en is pulsed low and high again
     - 300.35
     - 314.22
     - 327.16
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
     - 8.3922e-07
     - 8.3922e-07
     - 1.5455e-05
     - ≤ 0.1
     - vdd
     - enpulse, schematic
   * - clk held low while en is low
     - 9.5897e-09
     - 1.1741e-07
     - 7.3132e-05
     - ≤ 0.1
     - vdd
     - enpulse, schematic
   * - ready falls while en is low, from high after its first rise
     - 2.0241e-07
     - 1.0485e-06
     - 1.0485e-06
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
     - -1.4655
     - -0.893 / -0.22573 / 0.82661
     - 1.8724
     - ≥ -8, ≤ 8
     - %
     - detector, schematic
   * - Amplitude at which amp_ok rises, against the regulated amplitude
     - 83.09
     - 83.825
     - 84.415
     - ≥ 80, ≤ 90
     - %
     - detector, schematic
   * - Amplitude at which amp_ok falls, against the regulated amplitude
     - 74.171
     - 76.121
     - 77.768
     - ≥ 70, ≤ 80
     - %
     - detector, schematic
   * - Rise of the chain gain with amplitude at both regulated points
     - -0.010884
     - 0.0042792
     - 0.07197
     - ≤ 0
     - dB
     - vgalin, schematic
   * - Smallest real part of the ssf input impedance up to 300 MHz
     - 8.6552
     - 12.31
     - 14.303
     - ≥ 0
     - kOhm
     - ssfzin, schematic
   * - Pulling at full Q by the loop phase at the regulated gain, model
     - 0.00939
     - 0.040261 / 0.062939
     - 0.098118
     - ≤ 0.25
     - ppm
     - model, schematic
   * - Regulated amplitude at full Q from the resonator's thermal current, model
     - 294.96
     - 298.95
     - 298.95
     - ≥ 240, ≤ 360
     - mV
     - model, schematic
   * - Model frequency at Q 200 against the transistors' over a window of 0.05 ns steps, one degree of loop phase
     - 0.06043
     - 0.06043 / 4.3322
     - 17.098
     - ≤ 44
     - ppm
     - model, schematic
   * - Largest difference of the model's built-in parameters from the model bench at tt
     - 0
     - 0
     - 0
     - ≤ 2
     - %
     - model, schematic
   * - Largest difference of extracted capacitance between the two nets of a differential pair of the rgc or vga, against the smaller
     - 1.504
     - 1.504
     - 1.504
     - ≤ 2
     - %
     - symmetry, configured
   * - Largest spectral line above 30 MHz that is no harmonic of the oscillation
     - -100.3
     - -97.176 / -95.447
     - -93.55
     - ≤ -60
     - dBc
     - osc, schematic
   * - Clock edge deviation per mV of supply ripple at 100 kHz and 1 MHz, closed loop at Q 200
     - 0.94674
     - 1.3937
     - 3.556
     - ≤ 2
     - ps/mV
     - supply, schematic
   * - Input-referred current noise of the rgc at 17.93 MHz, 4 pF per input, vga input as load, ibias over the bias cell's range, against the rgc share of the noise budget
     - 4.2903
     - 4.535 / 5.2552
     - 5.4779
     - ≤ 7
     - pA/rtHz
     - rgcnoise, layout
   * - Gain of the vga at 17.93 MHz at maximum control, rgc output as source, ssf input as load, ibias as the bias cell gives it, against the worst-case maximum of the gain budget
     - 20.893
     - 21.573
     - 22.003
     - ≥ 20
     - dB
     - vgagain, layout

The supply bench adds 10 mV of ripple at 100 kHz and at 1 MHz to vdd of
the closed loop after settling and reads both tones over a window of whole
periods. The integrator capacitor returns to vss, so ``vctrl`` does not
follow the ripple above the gain-control crossover.

The table below gives the peak deviation of the clk edges and the amplitude
modulation of the drive for each mV of sinusoidal ripple on vdd, from the
sign-off run's supply bench (transistors, extracted rgc and vga, Q 200,
8.8 kΩ, 10 mV at each frequency).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple (Hz)
     - Edge deviation (ps/mV)
     - Amplitude modulation (%/mV)
   * - tt
     - 100000
     - 1.39
     - 0.065
   * - tt
     - 1e+06
     - 0.47
     - 0.195
   * - ss_cold
     - 100000
     - 3.41
     - 0.104
   * - ss_cold
     - 1e+06
     - 3.56
     - 0.271
   * - ff_hot
     - 100000
     - 0.95
     - 0.018
   * - ff_hot
     - 1e+06
     - 0.35
     - 0.107

The bias cell's output current spans 6.62 to 14.94 µA over every
combination of the five process corners, passives low, typical and high,
1.62 to 1.98 V and −40 to 105 °C (biasstart bench, 1 µs ramp, schematic of
the bias cell, 135 runs of ``make biasspread``, table in
``doc/bias_spread.rst``).

6. Real-number model
====================

``model/phasetia.sv`` is a real-number SystemVerilog model with the pins of
the top level (``vamp`` a real, and the drive amplitude as the real output
``vdrive``) and the resonator's ``rm`` and ``q`` as parameters. It follows
the envelope of the motional current,

.. code-block:: text

   2 lm d(im)/dt = (Re zl(vctrl) - rm) im,   lm = q rm / w0

where ``zl`` is the loop impedance that the amplifier, with the pads, the
electrode and the feedthrough capacitance, presents to the motional branch.
The drive amplitude is ``(zt - rout) im``, and the model holds a detector
table with its pole, the integrator's gm/C, the ``amp_ok`` thresholds, the
bias start time, the clock threshold and the output clipping. The clock runs
at ``f0 (1 + Im zl / (2 q rm) + kappa x^2)``, which carries the pulling by
the loop and the resonator's hardening. At high Q the model takes coarse
steps while only the envelope moves, so full-Q start-up (tens of
milliseconds) and gain-control settling run in seconds. The ready logic
``rtl/phasetia_ctrl.sv`` is instantiated inside, so ``ready`` behaves as on
silicon.

A chip team compiles the model with the logic, for example
``iverilog -g2012 -I model model/phasetia.sv rtl/phasetia_ctrl.sv top.sv``.
Without a parameter file the model uses the tables of the model bench at tt
on the 35 kΩ branch, which ``make defaults`` writes into
``model/phasetia_defaults.svh``. The parameter ``params`` names a file written by the model bench
(``model_params.txt`` in its run folder) to take the tables of another corner.
The model's phase-noise figure is Leeson's expression with the amplifier's
input-referred noise from .noise at the operating gain, the resonator's own
noise and the loaded Q. It is an estimate, because ngspice has no periodic
noise analysis.

The model bench runs, at each corner and branch, the block simulations that
give the model its parameters, the model at Q 200 and at full Q, and its own
closed-loop transistor run. ``model_agreement`` compares the regulated
amplitude of the model and of the transistors at Q 200, and
``model_frequency`` their frequency. At Q 200 the loop pulls the frequency
by 1/(2Q) of its phase, about 44 ppm per degree, so the transistors'
frequency is read over a window whose time steps stay under 0.05 ns. There
the trapezoidal rule shortens the period by (w0 h)^2/12, 2.6 ppm, against
264 ppm with the 0.5 ns steps of the rest of the run (analysis; the
resonator bench of ``make test`` holds a ring-down at 0.05 ns within
3 ppm). The full-Q figures are read 95 ms after the envelope reaches 90%,
six times the resonator's time constant 2Q/w0 (15.8 ms at the bench's full
Q of 889539), and the bench prints the time after which the frequency stays
within 0.01 ppm of its final value.

The transistors precharge ``vctrl`` to 0.28 vdd while ``en_int`` is low,
below every regulated point, and clamp it during start-up. After a settling
timer ``vctrl`` rises to a clamp taken from a replica of the vga's control
law, which falls as the amplitude grows, and an attack pulls it down while
the detector reads more than about 116% of the target. The model starts
``vctrl`` at the level it has with ``en`` low, ``v_park`` (0.51 V in the
built-in tables, from the agc run of the model bench at tt), but carries no
timer, ramp, clamp or attack: its ``vctrl`` follows the integrator alone,
which raises it while the detector reads no amplitude. At Q 200 the
envelope grows faster than the integrator then pulls ``vctrl`` down, so the
model overstates the start-up peak, as the table below shows. It is
compared with the transistors on regulated amplitude, frequency and
start-up time, not on the start-up peak, and the table shows its t90 close
to theirs at tt and ff_hot but well short of it at ss_cold. At full Q the
envelope grows over tens of milliseconds and the gain control follows it.

The table below gives the largest drive amplitude during start-up against
the regulated one, in mV, and the time to 90% of the regulated amplitude
(t90). The transistors' figures come from the sign-off run's startup bench
(extracted rgc and vga, Q 200, 0.1 µA initial motional current, t90 from the
start of a 1 µs supply ramp with en tied to vdd through 1 kΩ), the model's
from its model bench (Q 200 with the same initial current, t90 from en
rising with the supply already up, and full Q from the resonator's thermal
current).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rm (kΩ)
     - Transistors, Q 200, peak / regulated
     - Transistors, Q 200, t90 (µs)
     - Model, Q 200, peak / regulated
     - Model, Q 200, t90 (µs)
     - Model, full Q, peak / regulated
   * - tt
     - 8.8
     - 396 / 294
     - 5.7
     - 771 / 299
     - 5.2
     - 300.0 / 299.0
   * - tt
     - 35
     - 325 / 307
     - 11.9
     - 1021 / 299
     - 11.4
     - 299.1 / 298.9
   * - ss_cold
     - 8.8
     - 403 / 278
     - 6.1
     - 618 / 295
     - 2.8
     - 296.2 / 295.0
   * - ss_cold
     - 35
     - 336 / 288
     - 11.9
     - 762 / 295
     - 6.8
     - 295.2 / 295.0
   * - ff_hot
     - 8.8
     - 408 / 322
     - 5.2
     - 679 / 297
     - 4.6
     - 297.4 / 296.6
   * - ff_hot
     - 35
     - 352 / 320
     - 13.4
     - 1205 / 292
     - 13.3
     - 296.7 / 296.6

7. Rows not met
===============

The rows below stand in ``signoff/pending`` with their reasons and best
figures.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason and best figure
   * - ``phasetia:spec:vga_expansion``
     - fundamental of the chain gain rises +0.072 dB at ss_cold and +0.0043 dB at tt (vgalin, extracted rgc and vga, sign-off run of ce990f8), against 0; -0.011 dB at ff_hot; three attempts in design note 5 and three more in design note 31, whose control devices wait for the vga layout
   * - ``phasetia:spec:restart_peak``
     - drive peaks at 1.53 times the regulated amplitude when en returns after 2 us low, with the resonator oscillating, at ff_hot on 8.8 kOhm (enpulse, extracted rgc and vga, sign-off run of ce990f8), against 1.5; 1.48 at tt and 1.20 at ss_cold; longer times low are not run; the signal path re-enables with the resonator still swinging, and the agc's own overshoot is held by the clamp, the ramp cut and the timer; attempts in design note 24
   * - ``phasetia:spec:startup_settling``
     - 15.33 us at ss_cold on 35 kOhm from the start of a 1 us supply ramp (startup, extracted rgc and vga, sign-off run of ce990f8), against 15; the attack acts only above 116%, which agcstep at ff_hot needs (29 deg with the attack at 108%); met at tt and ff_hot and on 8.8 kOhm; attempts in design note 24
   * - ``phasetia:spec:supply_phase``
     - clk edges move 3.41 ps/mV at 100 kHz and 3.56 ps/mV at 1 MHz at ss_cold (supply bench, extracted rgc and vga, sign-off run of ce990f8), against 2; 1.39 at tt and 0.95 at ff_hot; the integrator capacitor now returns to vss (from about 6 ps/mV); no further attempt yet
   * - ``phasetia:faults:agc_tap_resistor``
     - R6 drawn 8.4 um for 4.8 um moves the detector reading by only -3.4 to -0.8% at tt (detector bench with the fault), inside the +-8% of detector_reading, so no row catches it since the detector of design note 21; agc_tap_decade is caught
   * - ``crossing:ff_lowv_hot:vga_expansion``
     - rise_db +0.0027 dB at fast, 1.62 V, 105 °C (make crossings, extracted vga), against 0; the vga at the lower regulated vctrl of design note 20; from the crossings run before the agc, ssf and layout repairs, not rerun since
   * - ``crossing:ss_highv_cold:vga_expansion``
     - rise_db +0.0086 dB at slow, 1.98 V, -40 °C (make crossings, extracted vga), against 0; the vga at the lower regulated vctrl of design note 20; from the crossings run before the agc, ssf and layout repairs, not rerun since
   * - ``crossing:ff_rc_high:vga_expansion``
     - rise_db +0.076 dB at fast, 1.98 V, 105 °C, res and cap high (make crossings, extracted vga), against 0; the vga at the lower regulated vctrl of design note 20; from the crossings run before the agc, ssf and layout repairs, not rerun since

8. Layout
=========

The rgc and the vga are drawn by Magic Tcl scripts (``layout/rgc.tcl``,
``layout/vga.tcl``) with their input pairs in common-centroid rows, dummies at
the row ends and guard rings. The two halves of each block are drawn as
mirror images, and the current sources are interleaved, so the extracted
totals of the two nets of every differential pair agree within 2% (row
``layout_symmetry``). The extracted netlists (capacitance only)
replace the schematics of these two blocks in every bench of section 5.

.. image:: rgc_layout.png

.. image:: vga_layout.png

9. Curves
=========

Transimpedance against ``vctrl`` at the three corners (ac bench), the
start-up envelope of the transistors and of the model, and the regulated
amplitude against Rm (model, with the two transistor points) are shown below.
``scripts/plots.tcl`` (``make plots``) draws them from the sign-off run
named in section 5, whose benches each plot's title names, and from the
model with that run's parameters at tt on 8.8 kΩ.

.. image:: zt_vctrl.png

.. image:: startup.png

.. image:: amplitude_rm.png
