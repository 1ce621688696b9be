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

## 2. Results

The table below gives the figures measured so far. Each comes from the
schematic of the rgc, vga and ssf chain with ideal bias feeds, in the run named beside it. Rows not yet measured stand in
`signoff/pending` with their reasons.

| Row | Limit | Figure | Run |
|---|---|---|---|
| transimpedance at maximum gain | at least 97 dBΩ | 98.3 to 103.5 dBΩ, met | `signoff run signoff/phasetia.toml`, bench ac, schematic, every corner at −40, 27 and 105 °C |
| phase at the 79.3 and 91.0 dBΩ points | within ±15° | −8.1 to +0.5°, met | same run, bench ac, schematic |
| every other row | | not measured | see `signoff/pending` |

## 3. Use

Two commands cover normal work:

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole circuit at the typical corner with both resonator branches |
| `make test` | runs the Tcl measurement tests and `signoff run` on each configuration in `signoff/` |

`make sim` needs the top level and the osc bench, which are still listed in
`signoff/pending`.

## 4. Tools

The project needs xschem, ngspice, OpenVAF, Tcl with tcltest, the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list
`signoff/pending`, which CI prints.

## 5. Continuous integration

`.ci/run` checks the tools, prints the pending list and calls `make test`.
Its wall time on 8 cores is printed on its last line. The aim is 30 minutes.
