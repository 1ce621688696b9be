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
benches open the pair they need.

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
`make layout` writes their views into `build/layout/`, and every bench of
`signoff/phasetia.toml` simulates their extracted netlists (capacitance
only). The real-number model `model/phasetia.sv` and its use are described
in the datasheet, `doc/datasheet.rst`.

## 3. Results

The table below gives the figures of the locked rows. Every figure comes
from the schematic of the whole circuit (leaf cells netlisted from xschem,
estimated wire loads in the top level, nothing extracted yet), in the run
`signoff run signoff/phasetia.toml` of `.ci/run` on a fresh clone, over tt,
ss_cold and ff_hot, at −40, 27 and 105 °C where a row names temperatures,
on both resonator branches where a row names them, and over 8 fixed
mismatch seeds for `amplitude_mismatch`. Rows that miss or are not built
stand in `signoff/pending` with their figures and reasons.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Transimpedance at 17.93 MHz, 4 pF per input, maximum gain | at least 97 dBOhm | 97.38 to 101.39 dBOhm, worst at ff_hot temp=105 | met |
| Amplifier phase at 17.93 MHz over the regulated gain range | at least -15, at most 15 deg | -13.774 to 2.3776 deg, worst at ss_cold temp=105 | met |
| Input-referred current noise at 17.93 MHz, maximum gain | at most 10 pA/rtHz | 4.3848 to 5.5355 pA/rtHz, worst at ff_hot temp=105 | met |
| Regulated differential peak amplitude at the drive electrodes | at least 240, at most 360 mV | 289.45 to 305.96 mV, worst at ss_cold rm=8800 | met |
| Regulated amplitude over mismatch, typical corner | at least 240, at most 360 mV | 267.7 to 320.62 mV, worst at tt rm=35000 sample 6 | met |
| Whole circuit oscillates at the resonator frequency, typical corner | at least 17.912, at most 17.948 MHz | 17.921 MHz, worst at tt rm=35000 | met |
| Whole circuit oscillates at the resonator frequency | at least 17.912, at most 17.948 MHz | 17.92 to 17.922 MHz, worst at ss_cold rm=35000 | met |
| Supply ramp to 90% of regulated amplitude, 8.8 kOhm branch | at most 15 us | 2.3732 to 2.8188 us, worst at ff_hot | met |
| Gain-control loop phase margin | at least 45 deg | 58.505 to 73.962 deg, worst at ss_cold rm=8800 | met |
| Phase margin of every common-mode and local feedback loop | at least 45 deg | 50.509 to 99.396 deg, worst at ss_cold | met |
| Bias output current after fast and slow supply ramps | at least 2 uA | 6.919 to 14.171 uA, worst at ss_cold tramp=1u | met |
| Supply power while regulating | at most 3.6 mW | 2.6085 to 2.6171 mW, worst at tt rm=35000 | met |
| Model regulated amplitude against the transistors | at most 10 | not measured | not built yet, in `signoff/pending` |
| Phase noise at 1 kHz offset, 35 kOhm, model estimate from .noise | at most -100 | not measured | stretch row, model not built yet |
| Self-checking logic bench and reset test failures | at most 0 | not measured | not built yet, in `signoff/pending` |
| Setup and hold slack of the logic at the slow and fast corners | at least 0 | not measured | not built yet, in `signoff/pending` |
| Routing and DRC violations of the logic | at most 0 | not measured | not built yet, in `signoff/pending` |

The project's own rows, from the same run, are below. They hold the cases
of the design review (`doc/design_review.rst`) at every corner.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Common-mode swing at the drive pins against the differential amplitude | at most 10 % | 0.80863 to 4.3144 %, worst at ss_cold rm=8800 | met |
| Duty cycle of clk into 100 fF | at least 45, at most 55 % | 49.508 to 49.86 %, worst at ss_cold rm=8800 | met |
| amp_ok high at the end of the closed-loop run | at least 0.9 vdd | 1 vdd, worst at ff_hot rm=35000 | met |
| Distortion of the rgc output at the regulated amplitude | at most 2 % | 0.067022 to 0.13676 %, worst at ss_cold rm=8800 | met |
| Regulated amplitude after en is pulsed low and high again | at least 240, at most 360 mV | 289.49 to 305.54 mV, worst at ss_cold | met |
| amp_ok high again after the en pulse | at least 0.9 vdd | 1 vdd, worst at tt | met |
| amp_ok low while en is low | at most 0.1 vdd | 8.1491e-08 to 1.9593e-06 vdd, worst at ss_cold | met |
| clk held low while en is low | at most 0.1 vdd | 1.1376e-09 to 7.3132e-05 vdd, worst at ff_hot | met |
| Bias output current when bias_ok rises, against its final value | at least 60 % | 70.973 to 99.653 %, worst at ff_hot tramp=1m | met |
| Highest en_int before bias_ok rises | at most 0.3 V | 0.0065019 to 0.2286 V, worst at ff_hot tramp=1m | met |
| Detector reading at 240, 300 and 360 mV against the true amplitude | at least -8, at most 8 % | -6.7302 to 6.6736 %, worst at ff_hot temp=-40 | met |
| Amplitude at which amp_ok rises, against the regulated amplitude | at least 80, at most 90 % | 83.251 to 85.861 %, worst at ss_cold temp=105 | met |
| Amplitude at which amp_ok falls, against the regulated amplitude | at least 70, at most 80 % | 72.984 to 78.63 %, worst at ff_hot temp=-40 | met |
| Rise of the chain gain with amplitude at both regulated points | at most 0 dB | 0.092672 to 0.27144 dB, worst at ff_hot | missed |
| Smallest real part of the ssf input impedance up to 300 MHz | at least 0 kOhm | 17.623 to 28.233 kOhm, worst at ss_cold | met |

## 4. Use

Two commands cover normal work:

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole circuit at the typical corner with both resonator branches |
| `make test` | runs the Tcl measurement tests and `signoff run` on each configuration in `signoff/` |

`make sim` prints the amplitude (`vpk_mv`), the frequency on `clk` (`f_mhz`)
and the other figures of the osc bench for both branches.

## 5. Tools

The project needs xschem, ngspice, OpenVAF, Tcl with tcltest, the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list
`signoff/pending`, which CI prints.

## 6. Continuous integration

`.ci/run` checks the tools, prints the pending list and calls `make test`.
Its wall time on 8 cores is printed on its last line. The aim is 30 minutes.
The last full run on 8 cores took 20.3 minutes (1216 s), of which the
sign-off simulations took 20.0 minutes (1201 s), most of them in the 22 runs of the osc bench
(6 at the corners, 16 over mismatch).
