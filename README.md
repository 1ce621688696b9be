# phasetia

phasetia is a fully differential sustaining amplifier with amplitude control
for a 17.93 MHz Lamé-mode capacitive MEMS resonator, the reference clock of a
SerDes PLL, on SKY130 at 1.8 V. The motional current leaves the two sense
electrodes, a regulated-cascode input stage (rgc) converts it to a voltage, a
source-degenerated variable-gain amplifier (vga) sets the loop gain, and a
super source follower (ssf) drives the two drive electrodes. The gain control
(agc) holds the differential drive amplitude at the value that the reference
`vamp` requests, against a resonator model with spring hardening. A comparator
(clkbuf) squares the drive into the clock `clk`.

## 1. Block diagram

The signal path and the gain-control loop are shown below.

```
            +------------------------ resonator (bench model) -----------------------+
            |  sense_p, sense_n (4 pF each)               drive_p, drive_n (4 pF each) |
            v                                                                        ^
        +-------+               +-------+    crossed     +-------+                   |
        |  rgc  |-------------->|  vga  |--------------->|  ssf  |-------------------+
        +-------+               +-------+                +-------+                   |
                                    ^ vctrl                                          |
                                +-------+   vamp                                     |
                                |  agc  |<---------------- peak of drive_p - drive_n +
                                +-------+                                            |
                                    | amp_ok    +------+             +--------+      |
                                    +---------->| ctrl |--> ready    | clkbuf |<-----+
                                        clk --->+------+    clk <----+--------+
        bias (constant-gm reference, start-up, bias_ok, en) feeds every block
```

## 2. Top level

The top level `spice/phasetia.spice` holds three subcircuits. `phasetia` is
the IP with the ports below. It holds `phasetia_analog`, the analog blocks
with `en_int` and `amp_ok` brought out, and the ready logic
`rtl/phasetia_ctrl.sv`, which runs in ngspice through `d_cosim` and Icarus.
`phasetia_core` is the analog circuit with each feedback loop's break pair
brought out (`vctrl`, the rgc boosters `gbp` and `gbn`, the vga common mode
`cm`, the ssf shunt gates `xp` and `xn`, the agc's vamp follower `vfb`).
`phasetia` ties every pair to one net, and the agcstep, loops, ac and noise
benches open the pair they need. The closed-loop benches osc, startup and
supply and the model bench's own closed loop run `phasetia_core`, because the
ready logic acts on neither the amplitude nor `clk` and its co-simulation
takes four times as long (design note 29). The enpulse bench runs the whole
IP with the ready logic at every corner on both resonator branches.

The ports of `phasetia` are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | CMOS enable, may be tied to vdd |
| vamp | input | amplitude reference, 0.300 V for 300 mV peak differential |
| sense_p, sense_n | input | sense electrodes |
| drive_p, drive_n | output | drive electrodes |
| clk | output | CMOS clock at the oscillation frequency, 100 fF load |
| ready | output | high once `amp_ok` has held for 256 `clk` cycles |

The rgc and the vga are drawn by Magic Tcl scripts (`layout/rgc.tcl`,
`layout/vga.tcl`) with common-centroid input rows, dummies and guard rings.
Their halves are drawn as mirror images with interleaved current sources,
and the symmetry bench holds the extracted totals of the two nets of every
differential pair within 2%.
`make layout` writes their views into `build/layout/`, and every bench of
`signoff/phasetia.toml` simulates their extracted netlists (capacitance
only). The real-number model `model/phasetia.sv` and its use are described
in the datasheet, `doc/datasheet.rst`.

## 3. Results

The table below gives every row of the sign-off configurations, from the
run `signoff run` of `.ci/run` on a fresh clone of main at ce990f8. In
`signoff/phasetia.toml` the rgc and the vga are simulated from their
extracted layouts (capacitance only) and the other blocks from their
schematics with estimated wire loads, which the sign-off labels
"schematic". Rows run over tt, ss_cold and ff_hot, at −40, 27 and 105 °C
where they name temperatures, on both resonator branches where they name
them, and over 8 fixed mismatch seeds for `amplitude_mismatch`. The
typical column is tt at 27 °C. The model rows compare the real-number model
with the model bench's own closed-loop transistor run. The last two rows
come from `signoff/rgc.toml` and `signoff/vga.toml`, which end in SIGNOFF
PASS. The datasheet `doc/datasheet.rst` holds the same table.

| Parameter | Minimum | Typical | Maximum | Limit | Unit | Run |
|---|---|---|---|---|---|---|
| Transimpedance at 17.93 MHz, 4 pF per input, maximum gain | 98.676 | 100.59 | 101.98 | ≥ 97 | dBOhm | ac, schematic |
| Amplifier phase at 17.93 MHz over the regulated gain range | -12.685 | -6.5336 / -2.6997 | 2.109 | ≥ -15, ≤ 15 | deg | ac, schematic |
| Input-referred current noise at 17.93 MHz, maximum gain | 4.3372 | 4.9169 | 5.5195 | ≤ 10 | pA/rtHz | noise, schematic |
| Regulated differential peak amplitude at the drive electrodes | 277.59 | 293.41 / 296.04 | 321.36 | ≥ 240, ≤ 360 | mV | osc, schematic |
| Regulated amplitude over mismatch, typical corner | 285.5 | none | 312.29 | ≥ 240, ≤ 360 | mV | osc, schematic |
| Whole circuit oscillates at the resonator frequency, typical corner | 17.921 | 17.921 / 17.923 | 17.923 | ≥ 17.912, ≤ 17.948 | MHz | osc, schematic |
| Whole circuit oscillates at the resonator frequency | 17.919 | 17.921 / 17.923 | 17.925 | ≥ 17.912, ≤ 17.948 | MHz | osc, schematic |
| Supply ramp to 90% of regulated amplitude, 8.8 kOhm branch (from the start of a 1 µs supply ramp, en tied to vdd through 1 kΩ, 0.1 µA initial motional current, Q 200) | 5.2167 | 5.7227 | 6.0601 | ≤ 15 | us | startup, schematic |
| Gain-control loop phase margin | 61.176 | 64.764 / 65.178 | 68.558 | ≥ 45 | deg | agcstep, schematic |
| Phase margin of every common-mode and local feedback loop | 49.963 | 52.604 / 52.614 / 67.074 / 67.081 / 77.192 / 80.916 | 82.45 | ≥ 45 | deg | loops, schematic |
| Bias output current after fast and slow supply ramps | 6.919 | 9.9343 / 9.9345 | 14.171 | ≥ 2 | uA | biasstart, schematic |
| Supply power while regulating | 2.6192 | 2.6192 / 2.6553 | 2.6553 | ≤ 3.6 | mW | osc, schematic |
| Model regulated amplitude against the transistors | 0.97685 | 0.97685 / 1.8959 | 9.3866 | ≤ 10 | % | model, schematic |
| Phase noise at 1 kHz offset, 35 kOhm, model estimate from .noise (stretch, gates nothing) | -124.14 | -123.57 | -122.66 | ≤ -100 | dBc/Hz | model, schematic |
| Self-checking logic bench and reset test failures | 0 | 0 | 0 | ≤ 0 |  | logicbench, configured |
| Setup and hold slack of the logic at the slow and fast corners | 0.1038 | 0.1038 | 0.1038 | ≥ 0 | ns | flow, configured |
| Routing and DRC violations of the logic | 0 | 0 | 0 | ≤ 0 |  | flow, configured |
| Common-mode swing at the drive pins against the differential amplitude | 0.33776 | 0.33776 / 2.0191 | 3.6635 | ≤ 10 | % | osc, schematic |
| Duty cycle of clk into 100 fF | 49.474 | 49.727 / 49.755 | 49.858 | ≥ 45, ≤ 55 | % | osc, schematic |
| amp_ok high at the end of the closed-loop run | 1 | 1 | 1 | ≥ 0.9 | vdd | osc, schematic |
| ready high after start-up, as en falls (whole IP with the ready logic) | 1 | 1 | 1 | ≥ 0.9 | vdd | enpulse, schematic |
| Distortion of the rgc output at the regulated amplitude | 0.031992 | 0.04095 / 0.070699 | 0.11995 | ≤ 2 | % | osc, schematic |
| First rise of amp_ok after the drive first reaches the lowest amp_ok threshold | 0.17463 | 0.23453 / 1.6417 | 1.6417 | ≥ 0 | us | osc, schematic |
| Largest drive amplitude on the way to regulation, against the regulated amplitude (1 µs supply ramp, en tied to vdd through 1 kΩ, 0.1 µA initial motional current, Q 200) | 1.059 | 1.059 / 1.3481 | 1.4506 | ≤ 1.5 |  | startup, schematic |
| Supply ramp to a drive amplitude that stays within 10% of its final value (from the start of a 1 µs supply ramp, en tied to vdd through 1 kΩ, 0.1 µA initial motional current, Q 200) | 5.2167 | 9.2941 / 11.861 | 15.325 | ≤ 15 | us | startup, schematic |
| Largest drive amplitude after en returns high, against the regulated amplitude (en low for 2 µs after ready has risen, with the resonator oscillating, 8.8 kΩ, Q 200; longer times low are not run) | 1.1982 | 1.4802 | 1.5338 | ≤ 1.5 |  | enpulse, schematic |
| Regulated amplitude after en is pulsed low and high again | 300.35 | 314.22 | 327.16 | ≥ 240, ≤ 360 | mV | enpulse, schematic |
| amp_ok high again after the en pulse | 1 | 1 | 1 | ≥ 0.9 | vdd | enpulse, schematic |
| amp_ok low while en is low | 8.3922e-07 | 8.3922e-07 | 1.5455e-05 | ≤ 0.1 | vdd | enpulse, schematic |
| clk held low while en is low | 9.5897e-09 | 1.1741e-07 | 7.3132e-05 | ≤ 0.1 | vdd | enpulse, schematic |
| ready falls while en is low, from high after its first rise | 2.0241e-07 | 1.0485e-06 | 1.0485e-06 | ≤ 0.1 | vdd | enpulse, schematic |
| Bias output current when bias_ok rises, against its final value | 70.973 | 72.212 / 99.653 | 99.653 | ≥ 60 | % | biasstart, schematic |
| Highest en_int before bias_ok rises | 0.0065019 | 0.0066859 / 0.012616 | 0.2286 | ≤ 0.3 | V | biasstart, schematic |
| Detector reading at 240, 300 and 360 mV against the true amplitude | -1.4655 | -0.893 / -0.22573 / 0.82661 | 1.8724 | ≥ -8, ≤ 8 | % | detector, schematic |
| Amplitude at which amp_ok rises, against the regulated amplitude | 83.09 | 83.825 | 84.415 | ≥ 80, ≤ 90 | % | detector, schematic |
| Amplitude at which amp_ok falls, against the regulated amplitude | 74.171 | 76.121 | 77.768 | ≥ 70, ≤ 80 | % | detector, schematic |
| Rise of the chain gain with amplitude at both regulated points | -0.010884 | 0.0042792 | 0.07197 | ≤ 0 | dB | vgalin, schematic |
| Smallest real part of the ssf input impedance up to 300 MHz | 8.6552 | 12.31 | 14.303 | ≥ 0 | kOhm | ssfzin, schematic |
| Pulling at full Q by the loop phase at the regulated gain, model | 0.00939 | 0.040261 / 0.062939 | 0.098118 | ≤ 0.25 | ppm | model, schematic |
| Regulated amplitude at full Q from the resonator's thermal current, model | 294.96 | 298.95 | 298.95 | ≥ 240, ≤ 360 | mV | model, schematic |
| Model frequency at Q 200 against the transistors' over a window of 0.05 ns steps, one degree of loop phase | 0.06043 | 0.06043 / 4.3322 | 17.098 | ≤ 44 | ppm | model, schematic |
| Largest difference of the model's built-in parameters from the model bench at tt | 0 | 0 | 0 | ≤ 2 | % | model, schematic |
| Largest difference of extracted capacitance between the two nets of a differential pair of the rgc or vga, against the smaller | 1.504 | 1.504 | 1.504 | ≤ 2 | % | symmetry, configured |
| Largest spectral line above 30 MHz that is no harmonic of the oscillation | -100.3 | -97.176 / -95.447 | -93.55 | ≤ -60 | dBc | osc, schematic |
| Clock edge deviation per mV of supply ripple at 100 kHz and 1 MHz, closed loop at Q 200 | 0.94674 | 1.3937 | 3.556 | ≤ 2 | ps/mV | supply, schematic |
| Input-referred current noise of the rgc at 17.93 MHz, 4 pF per input, vga input as load, ibias over the bias cell's range, against the rgc share of the noise budget | 4.2903 | 4.535 / 5.2552 | 5.4779 | ≤ 7 | pA/rtHz | rgcnoise, layout |
| Gain of the vga at 17.93 MHz at maximum control, rgc output as source, ssf input as load, ibias as the bias cell gives it, against the worst-case maximum of the gain budget | 20.893 | 21.573 | 22.003 | ≥ 20 | dB | vgagain, layout |

That circuit carries the repairs of design notes 24 to 35. Rows that are
not met stand in `signoff/pending` with their figures from that run: the
gain expansion of the chain at ss_cold and tt
(+0.072 and +0.0043 dB on the fundamental against 0, three attempts in
design note 5 and three more in note 31, which wait for the vga layout), the
start-up settling at ss_cold on 35 kΩ (15.33 µs against 15), the restart
peak at ff_hot after 2 µs with `en` low (1.53 against 1.5), the clock's
supply rejection at ss_cold (3.56 ps/mV against 2), the same expansion row
at three crossings of `doc/crossings.rst` (not rerun), and the planted
fault `agc_tap_resistor`. The bias current spans 6.62 to 14.94 µA over
every process, passives, supply and temperature combination
(`doc/bias_spread.rst`).

## 4. Use

The commands below cover normal work.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the resonator model and the ready logic, and draws the layouts |
| `make sim` | runs the whole circuit at the typical corner with both resonator branches |
| `make test` | runs the Tcl tests, the resonator bench and `signoff run` on each configuration in `signoff/` |
| `make crossings` | runs the short benches at the crossings of the corners and writes `doc/crossings.rst` (outside CI) |
| `make datasheet RUN=DIR` | writes `doc/datasheet.rst` from `doc/datasheet.template.rst` and the sign-off run under `DIR/build/signoff`; DIR is a git checkout, whose commit the datasheet names as its run |
| `make defaults` | runs the model bench at tt on 35 kΩ and writes the model's built-in parameters, `model/phasetia_defaults.svh` |
| `make biasspread` | runs the bias cell over every process, passives, supply and temperature combination and writes `doc/bias_spread.rst` (outside CI) |
| `make plots RUN=DIR` | draws the datasheet's curves from that run and the model (needs gnuplot) |

`make sim` prints the amplitude (`vpk_mv`), the frequency on `clk` (`f_mhz`),
the time `ready` rose and the other figures of the osc bench for both
branches.

## 5. Tools

The project needs xschem, ngspice, OpenVAF, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen,
KLayout, Tcl with tcltest and tcllib, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. gnuplot draws the datasheet's
curves and is not used in CI. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list `signoff/pending`, which CI prints.

## 6. Continuous integration

`.ci/run` checks the tools, prints the pending list and calls `make test`.
Its last lines print its wall time on 8 cores against the aim of 30 minutes
and the CPU time of every process it waited for against about 200
core-minutes.

The last full run, on a fresh clone of main at 9650052 with HOME unset,
exited with status 0 after 4170 s (69 min 30 s) and 27498 s of CPU time
(458 core-minutes), against the aims of 30 minutes and about 200
core-minutes, neither of which it meets. `signoff/phasetia.toml` ended in
SIGNOFF OPEN: its spec check took 3136 s and met 40 of 44 items, the four
others being rows of `signoff/pending`, and its faults took 996 s and
caught 3 of 4, the fourth being `agc_tap_resistor` of the same list.
`signoff/rgc.toml` and `signoff/vga.toml` ended in SIGNOFF PASS. Its
values.csv equals, line for line, that of the run at ce990f8 from which
the results table and the datasheet are written.
