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

.. generated:: run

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

.. condition:: startup: from the start of a 1 µs supply ramp, en tied to vdd through 1 kΩ, 0.1 µA initial motional current, Q 200
.. condition:: startup_settling: from the start of a 1 µs supply ramp, en tied to vdd through 1 kΩ, 0.1 µA initial motional current, Q 200
.. condition:: startup_peak: 1 µs supply ramp, en tied to vdd through 1 kΩ, 0.1 µA initial motional current, Q 200
.. condition:: restart_peak: en low for 2 µs after ready has risen, with the resonator oscillating, 8.8 kΩ, Q 200; longer times low are not run
.. generated:: electrical

The supply bench adds 10 mV of ripple at 100 kHz and at 1 MHz to vdd of
the closed loop after settling and reads both tones over a window of whole
periods. The integrator capacitor returns to vss, so ``vctrl`` does not
follow the ripple above the gain-control crossover.

.. generated:: supply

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

.. generated:: startup

7. Rows not met
===============

.. generated:: pending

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
