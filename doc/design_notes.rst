============
Design notes
============

Each note gives a design failure met, its cause and its fix.

1. ac bench printed nothing from its vctrl sweep
================================================

Cause: vectors made with ``let`` belong to the plot that is current, and each
``ac`` run makes a new plot, so the loop counter vanished after the first
point. Fix: the sweep runs over a ``foreach`` list and recomputes the control
voltage from a shell variable after each analysis.

2. First-cut chain short of transimpedance
==========================================

The first schematic chain of rgc, vga and ssf reached 69.0 dBΩ at ss_cold
(−40 °C) and 91.2 dBΩ at ff_hot (105 °C) at maximum gain, against the
specification's 97 dBΩ (ac bench, schematic). Cause: too little gain in the
first sizing of the stages. Fix: the stages were resized, and the ac bench
now reads 98.3 to 103.5 dBΩ over every corner and temperature, with phase
from −8.1 to +0.5° at the regulated points (``signoff run``, schematic).

3. vga common-mode loop oscillated
==================================

The first vga oscillated at 67 to 116 MHz through its common-mode loop, with
35 to 39 dB of loop gain and no dominant pole. Three tries were needed.
Mirroring the common-mode tails at the density of ``ibias`` latched the loop
at ss_cold with the tail node at 0.05 V, because a 0.8 V input common mode
left the tail no headroom; a separate tail diode at a quarter of the density
fixed it. A fixed PMOS share of 105 µA left the output common mode 200 mV low
at tt, because the PMOS and NMOS mirror ratios differ; about 80% of the sink
current is now carried by fixed loads sized against the sink. Degeneration of
the sensing pair alone left 35 to 52° of margin with two poles at 20 to
40 MHz; 1.8 pF at the sensed node makes it dominant, and the loops bench now
reads 77° at tt.

4. ssf local loop unstable from the vga
=======================================

The ssf was stable from an ideal source and oscillated at 63 to 72 MHz from
the vga, with a negative input resistance from 63 to 251 MHz. A gate-source
capacitor on the follower made the input resistance −14 kΩ, because the
negative input conductance of a follower into 4 pF grows with its gate
capacitance. A diode load at the follower's drain node cut the loop gain to
12 to 15 dB, but the input resistance stayed negative (−34 kΩ at tt) until
gate stoppers were added; 10 kΩ still left −8 kΩ at ss_cold, and 40 kΩ gives
a positive real part at every corner (ssfzin bench). With the stoppers a wide
follower near triode lagged 6 to 10° and cost 2 dB of transimpedance at
ff_hot; a narrower follower at a higher bias level and a smaller coupling
capacitor recentred it.

5. vga gain rose with amplitude
===============================

The single triode device sat in weak inversion at the 8.8 kΩ point, so the
chain gain rose by 4 dB from 10 to 300 mV. Widening it to W = 64 met the
maximum-gain rule but raised the rise to 6 dB. An offset for the high-gain
segment from a native follower collapsed at ff, where the native threshold
falls to −0.06 V, and an offset taken by a resistor from the control node
moved the regulated points up by 0.2 V. The degeneration is now three triode
segments (native, LVT at low and at full drive) driven by a control law from
``vctrl``, with the offset of the last segment from a mirrored branch. The
vgalin bench (schematic) then read +0.008 and +0.055 dB of rise at tt.
After the ssf change of note 12 took out a compression that had hidden part
of it, the sign-off run reads +0.093 dB at tt and +0.27 dB at ss_cold and
ff_hot. The rest sat in the triode segments near their onset, whose
overdrive at the 79.3 dBΩ point spread from 0.16 to 0.53 V over the
corners.

At 360 mV the pair's sources swing ±0.16 V at the 79.3 dBΩ point. A native
segment expands there while it is less than about 0.25 V above threshold
and compresses above that, while an LVT segment at L = 0.3 µm expands until
about 0.4 V above threshold. The LVT mid segment also conducted on the
crests at ff_hot, which gave +0.87 dB of the vga's own rise. Three more
attempts followed, each run with vgalin and a diagnostic copy of it that
prints each stage's gain and the segment overdrives (schematic).

Attempt 1 (dropped): the native M29 alone (L = 0.6, W = 0.42) carries the
79.3 dBΩ point in strong inversion, R5 is four times longer, the LVT mid
segment sits on ``gb`` = ``ga`` − 0.1 V and M7 on a new gate ``gc`` that
rises 1.5 times as fast from about 1 V of ``ga``. The 79.3 dBΩ point then
compressed at every corner (−0.6 dB at tt), but the 91.0 dBΩ point still
rose +0.028 dB at ss_cold, where the LVT mid segment sat 0.15 V above
threshold.

Attempt 2 (kept): the mid segment is a native device too (W = 2, L = 0.6),
which compresses in strong inversion where the LVT device still expands,
with ``gb`` held about 0.65 V below ``ga`` by a 3 µA sink, and R9 shorter to
raise the control slopes. vgalin reads −2.1e-5 dB at tt, +0.0121 dB at
ss_cold and +1.4e-5 dB at ff_hot. The ff_hot figure was the bench comparing
its rounded 10 mV reference with itself, which is mended. At ss_cold the
rise is at 60 mV of the 91.0 dBΩ point alone, where the ssf's gain rises
0.016 dB from 10 mV while the vga's falls 0.004 dB. The ssf shows the same
step in every design.

Attempt 3 (dropped): a shorter native mid segment (W = 1, L = 0.5) on a
faster ``gb`` to cancel the ssf's step. The 91.0 dBΩ point then fell at
every amplitude at ss_cold, but the 79.3 dBΩ point rose +0.07 dB at 360 mV,
because the shorter native's lower threshold let it conduct on the crests.

The row stays in ``signoff/pending`` with the figure of attempt 2. What is
left is the ssf's own step at small amplitude, not the vga.

6. rgc cascode out of saturation and booster margin
===================================================

At ss_cold the load resistors carried the whole 147 µA and the cascode left
saturation at the regulated amplitude. PMOS sources now carry about 40 µA a
side and the resistors keep the transimpedance, leaving 0.32 V of margin at
the crest at ss_cold (0.1% distortion). The booster loop had 37 to 38° of
margin; a lead-lag network on the booster outputs with the large
L = 0.9 µm cascode gave 52°, and shortening the cascode to L = 0.5 µm gave
62°. Cross-coupled capacitors to cancel the output capacitance did not help,
because the current returns through the other cascode. The input resistance
at ss_cold and 105 °C is 97 Ω against the plan's 75 Ω budget: the native
cascode's output resistance is close to the load and the lead-lag costs
about 13 Ω there. Wider boosters, a smaller feedback resistor, more sink
current and longer cascodes did not bring it under 75 Ω with more than 46°
of margin. The phase row, which this budget serves, is met.

7. bias_ok rose before the bias current
=======================================

The first comparator's sink followed the supply, so ``bias_ok`` rose at 11 to
24% of the current. A supply detector of a PMOS diode over an NMOS stuck at
0.4 V at ss_cold, where the PMOS threshold is near 1.1 V, and stacks of
thresholds tripped either above 1.5 V or below 0.3 V; a long PMOS against a
long NMOS sink trips at 1.03 to 1.41 V. A diode in series to give the
comparator an output's headroom kept ``cmp`` below 0.7 V, so it was removed.
A one-unit sink made ``bias_ok`` rise at only 46 to 62% on a 1 ms ramp,
because the two currents cross at a shallow angle; a four-unit degenerated
sink gives 71 to 83%. On a 1 µs ramp the logic nodes coupled up from vdd and
``en_int`` glitched to 0.45 V; capacitors on the logic nodes and clamps from
the supply detector hold it at 0.02 V (biasstart bench).

8. amp_ok thresholds and the parked vctrl
=========================================

Taps placed for the detector's measured gain alone made ``amp_ok`` rise at
87.6% and fall at 72.4% on a ramp, because the slow comparator lagged about
4%; a smaller comparator capacitor and a lower falling tap give 84 to 86%
and 74 to 78% (detector bench). Parking ``vctrl`` at two thirds of vdd gave
only 1.10 V at ss_cold; 0.72 of vdd gives 1.16 to 1.41 V over the corners.

9. Loop probe read the wrong loop gain
======================================

The first form of Tian's expression used for the loop-break probes read
|T| = 0.5 at low frequency on a synthetic loop whose gain is 640, because
its sign convention did not match ngspice's current through the series
source. The loops bench now combines the two runs by Middlebrook's
expression, T = (Tv Ti − 1)/(Tv + Ti + 2) with Tv = −v(drive)/v(driven) and
Ti = −i/(1 + i), and ``tests/loops.test`` runs the bench on behavioural loops
of known margin, one of them with its sign swapped.

10. Closed loop started at full amplitude
=========================================

The first closed-loop run oscillated at full amplitude from its first cycle.
Cause: the operating point of the whole circuit at full supply failed in the
simulator's compatibility mode and fell back to a pseudo-transient one,
which left the motional charge nodes at −26 and +28 V instead of the
``.ic`` values. Raising ``itl1`` to 500 made most runs converge, and setting
``.ic`` about the charge that an operating point leaves on the branch
(0.73 V at tt, from the electrodes' bias) removed a common-mode kick, but a
full sign-off run still fell back in 20 of its runs (the ac sweep, agcstep
and one mismatch sample of osc among them), again with a charge of −29 to
−48 V. No single block fails alone, and ``itl1`` up to 5000, ``rshunt`` and
node sets did not remove it. Fix: the closed-loop benches (osc, agcstep,
enpulse) ramp the supply from zero in 100 ns, so the operating point at the
first time point is trivial and the branch holds no charge from the
electrodes; ``.ic`` then sets ±i0·Q·Rm exactly. The ac, noise and vgalin
sweeps still fall back at some points, which signoff notes; their figures
are small-signal ones about an operating point that the fallback reaches by
settling, and the loops bench converges directly.

11. Gain-control margin read low before the loop had settled
============================================================

Once the closed-loop benches started from a supply ramp, agcstep read 52.9°
at tt on the 8.8 kΩ branch, against 70.3° before. Cause: the tones started
at 10 µs, while ``vctrl`` was still settling from the start-up overshoot
(0.728 V at 8 to 10 µs, 0.750 V after 13 µs), and the drift fit takes out a
straight line only. Fix: the tones start at 16 µs, and the bench reads
73.0° there again.

12. ssf shunt ran out of current on the crest
=============================================

At ss_cold the ssf's shunt carried only 70 µA while the 4 pF load needs
about 66 µA of swing at 360 mV, so the drain diode cut off on the rising
half-cycle and the ssf gain jumped 0.42 dB between 280 and 360 mV. Halving
the follower sinks alone lost 0.3 dB of transimpedance at ff_hot and 105 °C
(96.66 dBΩ) and pushed the phase at ss_cold and 105 °C to −15.24°, because
the follower then sat at the edge of triode; a higher gate level restored
both. The ssf loops gained margin too (50.5° at ss_cold, from 42.2°).

13. Regulated amplitude spread over mismatch
============================================

The first sign-off run read 167 to 367 mV over the 8 mismatch seeds at tt
(osc bench, schematic), against 240 to 360 mV. Cause: the integrator's
input offset, 18 mV sigma, against a hold shift of only about 108 mV for the
whole amplitude (about 2.3 mV of amplitude per mV at the hold). Each half
had its own 2 µA tail with 230 kΩ between the sources, so a tail mismatch
became an offset of ΔI·R. A first resizing with longer degeneration
resistors left the integrator's gm 10% low. Fix: one 1 µA tail with a
55 kΩ resistor to each source, a larger input pair and regular-threshold
mirrors, trimmed to keep gm near 7.2 µS on 5 pF. The integrator offset is
then −8.9 to +1.8 mV over the seeds (at the first resistor length).

The offsets of the matched pairs that set the amplitude were estimated from
the kit's mismatch parameters (σ = A/√(WL) per device, A in mV·µm of 3.36
for nfet, 5.46 for nfet_lvt, 5.86 for pfet and 10.9 for pfet_lvt), with
gm/Id estimated, not measured. They are listed below, as the difference
sigma of each pair and its share of the amplitude.

.. list-table::
   :header-rows: 1

   * - Pair
     - Offset sigma
     - Amplitude sigma
   * - Integrator input pair (pfet_lvt 40 × 2)
     - 1.7 mV
     - 1.3%
   * - Integrator mirrors (nfet 8 × 6, pfet 12 × 6)
     - 1.2 to 1.6 mV
     - about 1%
   * - Detector followers against the replica (nfet_lvt 40 × 1, 8.4 × 1)
     - 2 mV
     - 1.5%
   * - Release sink against the replica sink (nfet 2 × 2, 1 × 2)
     - 2.9 mV, 6% in current
     - 1.5%
   * - vamp follower pair (pfet_lvt 10 × 1) and its mirror
     - 4.9 mV
     - 2 to 3%
   * - Shift mirror (pfet_lvt 4 × 4, 1.2 µA)
     - 3.9 mV, 4 to 6% in current
     - 4 to 6%
   * - vga input pair (nfet_lvt 12 × 0.2, two per side)
     - 3.5 mV, 3.5 to 12 mV at the drive
     - 1 to 4%

The vga pair's offset reaches the drive pins as a differential dc offset,
scaled by the vga gain (about 0 dB at the 79.3 dBΩ point and 11 dB at the
91.0 dBΩ point). The detector follows the higher crest of the two sides, so
the amplitude moves by about the offset itself. The shift mirror is the
largest term left. The osc bench now reads 266 to
318 mV over the 8 seeds on both branches (nominal 298 and 301 mV).

14. Gain-control crossover near the lowest tone
===============================================

After the integrator was resized for mismatch, agcstep at ss_cold on the
8.8 kΩ branch found no unity crossing between its lowest tone (100 kHz)
and 2.2 MHz, so the row had no figure. Cause: the vga's control slope is
lowest there (about 53 dB/V at the 79.3 dBΩ point), which puts the
crossover below 100 kHz. Fix: the window is 20 µs and the tones lie on a
50 kHz grid from 50 kHz up. The sign-off run then reads a crossover of
74 kHz and 58.5° there (schematic). The margin is met, but the crossover
is below the plan's 100 kHz, so gain-control settling is slowest at this
corner; a vga slope closer to 2:1 between the regulated points would
raise it. With the control law of note 5 the slopes at the two points are
within 1.1:1 at ss_cold and 1.5:1 at tt but 3.9:1 at ff_hot (30 against
118 dB/V), and agcstep reads 201 kHz and 65.1° at ss_cold on the 8.8 kΩ
branch, 108 kHz and 76.0° at ff_hot on that branch, and 389 kHz and 67.1°
at ff_hot on the 35 kΩ branch (schematic). The crossover window of the plan
(at least 100 kHz at the slow corner, at most 1.4 MHz at the fast one) is
kept, though the ratio at ff_hot is wider than 2:1.

15. Model read none of its parameters
=====================================

The first model bench run at tt printed a regulated amplitude of 4 µV. Cause:
Icarus compared the parameter names of the file in a ``case`` on a string
variable with a width error, printed it only to the model's own log and
went on with the built-in values. Fix: the names are compared in an
``if`` chain, the model stops with ``$fatal`` on a name it does not know,
and the model bench fails on any error line of the model run.

16. Model start-up settled eight times slower than the transistors
==================================================================

The model at tt and 8.8 kΩ first reached 90% of its amplitude after 19 µs,
against 2.4 µs for the startup bench. Cause: the integrator was given a slew
limit read at 0.11 V of detector error, but the integrator is still linear
there, so the limit stopped vctrl during the overshoot. Its clip at 1.01 V
(the chain's largest swing with no load) also overshot the transistors'
0.65 V. Fix: no slew limit, and the clip is read with the motional
resistance across the drive (0.84 V at tt). The plot ``doc/startup.png``
compares the two envelopes.

17. Model amplitude 9.6% above the transistors at ss_cold
=========================================================

The model bench at ss_cold on the 8.8 kΩ branch read 314.7 mV from the
model against 287.0 mV from its closed-loop run (schematic), close to the
10% of ``model_agreement``. Cause: the detector table was taken at a drive
common mode of 0.9 V, while the chain holds the drive at about 1.12 V
there, where the detector followers have less headroom at 1.62 V. Fix: the
chain run prints its drive common mode and the agc run uses it, which gave
8.0% at that corner. The rest was not traced. A likely cause is the shape
of the real drive, whose crest on each side need not be that of a sine.

18. Phase past -15° at ss_cold once the vga was extracted
==========================================================

With the extracted rgc and vga in place of their wire-load estimates, the ac
bench read −15.71° at ss_cold and 105 °C (−14.27° with the vga's
schematic), against ±15°. The drawn vga adds about 1.4° of lag at the
91.0 dBΩ point, mostly from the bottom plates of its coupling capacitors on
the rgc output, its output node and the coupling from ``gp`` to ``outp``.
Fix: the ssf's gate feed resistors R3 and R4 are shorter (L = 80 instead of
100), which moves the high pass that they form with the ssf's coupling
capacitors to about 3.6 MHz and adds about 1.4° of lead in a fixed-gain
stage. The ac bench (extracted rgc and vga) then reads −14.29° at ss_cold
and 105 °C, and the transimpedance at ff_hot and 105 °C falls from 97.34 to
97.18 dBΩ. The two rows now trade about 0.11 dB of transimpedance for each
degree of lead at this knob, so both are close to their limits there.

19. Full-Q model run stalled under the planted replica fault
============================================================

With the agc replica drawn ten times too wide, the model bench's full-Q run
at ff_hot was still in fine steps after more than 5 minutes in CI. Cause:
the integrator's gm/C is read from two amplitudes near 300 mV, where the
faulty agc is saturated, so it came out negative (−3.7e5 1/s). The model's
vctrl then ran to a rail and the detector never balanced, so the model never
took its coarse steps. Fix: at high q the model also takes coarse steps
while the integrator is pinned at a rail. That run then takes 2.4 s, and the
clean runs give the same figures as before. The gm/C read is still only
right near a regulated amplitude of about 300 mV.

20. ssf short of gain at fast, low supply and hot
==========================================


The ac bench read 95.79 dBΩ at maximum gain at fast, 1.62 V and 105 °C, a
crossing inside the specification's ranges, against 97 dBΩ. At ff_hot and
105 °C it read 97.18 dBΩ. A diagnostic ac run at that crossing with
``vctrl`` at vdd put −0.54 dB of the ssf's −3.05 dB at the gate (the
coupling high pass and the gate's load on C1) and −2.67 dB between the gate
and the drive pin. Cause: the LVT follower M3 sat at the edge of triode,
with 0.26 V across it against a saturation voltage of 0.22 V, and its gm/gds
was 4.6. A follower loses about gds/gm of its gain whatever its local loop
does, because the loop holds the current into the drive node and not the
follower's drain-source voltage. The gate level of 0.3 vdd plus the LVT
device's Vsg, which runs from 0.29 V at fast and hot to 0.64 V at slow and
cold, left the drive common mode at 0.78 V, only 0.26 V above ``xp``. The
shunt M5 at L = 0.15 added 0.37 mS of output conductance.

Fix: M3 and M7 are regular-threshold devices (L = 0.25, W = 30). Their Vsg
alone sets the drive common mode, so the gate-level divider was removed and
R3 and R4 return the gates to vss. The drive common mode is then 0.88 V at
that crossing and 1.13 V at ss_cold, and M3 has 0.32 V across it against
0.18 V. The shunt and diode devices are at L = 0.2, the gate stoppers at
L = 38 and the gate feeds at L = 90. The ssf's gain at the crossing is
−1.02 dB, still short of the plan's −0.5 dB, and its output resistance is
still about 220 Ω per side at tt (diagnostic ac run), against 50 Ω.

Attempt 1 (dropped): a replica gate level, a divider at 0.65 vdd less the
Vsg of an LVT replica diode, kept the LVT follower in saturation at the
corners run, but gave only 96.92 dBΩ at the crossing, because an LVT follower at
L = 0.35 has a gm/gds near 10 even there. At L = 0.5 it gave 97.49 dBΩ, but
the phase at ss_cold and 105 °C fell to −15.23° and the ssf loop to 41° at
tt.

Attempt 2 (dropped): the regular-threshold follower at L = 0.35 and W = 40
gave 97.76 dBΩ, and its loop had 41° at tt. The local loop and the input
resistance both turn on the follower's gate capacitance behind the gate
stopper. A shorter stopper made the input resistance negative, a smaller
shunt left 42.7° at ss_cold and cost phase, and a capacitor from the drive
node to ``xp`` made both worse.

Attempt 3 (kept): the shorter follower halves the gate capacitance, and the
longer shunt and diode add loop margin. The figures below are from the
schematic ssf with the extracted rgc and vga, before and after the change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench and corner
     - Before
     - After
   * - zt_db
     - ac, fast, 1.62 V, 105 °C
     - 95.79
     - 97.86
   * - zt_db
     - ac, ff_hot, 105 °C
     - 97.18
     - 98.50
   * - phase_deg
     - ac, ss_cold, 105 °C
     - −14.29
     - −12.78
   * - pm_deg of the ssf loop
     - loops, ss_cold
     - 53.6
     - 49.7
   * - re_min_kohm
     - ssfzin, ss_cold
     - 25.3
     - 8.9
   * - rise_db
     - vgalin, ss_cold
     - +0.0086
     - +0.050

The vga_expansion row at ss_cold is further from its limit, and at slow,
1.98 V and −40 °C it reads +0.0086 dB (before +0.0005 dB). The higher ssf
gain moves the regulated points to a lower ``vctrl``. At the 79.3 dBΩ point
at ss_cold the vga's own gain then rises 0.10 dB between 200 and 360 mV.
The ssf's step at 60 mV is still there (+0.019 dB), so the row stays open.

21. Detector reading rose with temperature at ff and 1.62 V
===========================================================

At ff and 1.62 V, a crossing that the specified ranges allow but the
sign-off corners do not hold, the detector bench read +11.3, +8.7 and +8.1%
at 240, 300 and 360 mV and 105 °C, against −2.1 to −5.1% at −40 °C. Three
causes were found. The pair that copies vamp onto R5 (M21, M22, LVT at
L = 1 µm) has little output resistance, so its stage gain was only 17 to
30 at tt. At 1.62 V and 105 °C M22 also left saturation (74 mV across it
against a vdsat of 98 mV), and the copy fell 2.8, 6.8 and 9.3% short of
vamp at 240, 300 and 360 mV, against 0.9 to 4.6% at tt, ss_cold and ff_hot.
With a copy within 1% the reading still rose by about 8% at 240 mV and
5.5% at 300 mV from −40 to 105 °C at every corner, because the followers'
crest deficit grows with nkT/q faster than the drop of a replica at 4.8
times their current density.
The shift mirror M26, M27 added about 1% between 1.62 and 1.98 V through
its drain voltage.

Fix: M21 and M22 are 4 µm long and M25 is four times wider, so the copy is
within +0.6 to −1.1% of vamp at every corner and M22 keeps at least 80 mV
above vdsat. M26 and M27 are 8 µm long, which halves their supply term. The
replica M13 and its threshold copy M15 are W = 16 µm in four 4 µm fingers,
2.5 times the followers' density, which flattens the reading over
temperature. R5 (L = 347.4 µm) centres the reading. The replica now follows
the detector's gain, so the taps map to amplitude one for one, and a longer
R4 (L = 29.2 µm) lowers both amp_ok taps by about 4% of the shift.

The detector bench (schematic agc) then reads −2.25 to +2.40% over the
three amplitudes at −40, 27 and 105 °C, at tt, ss_cold and ff_hot and at
the crossings ff_lowv_hot, ss_highv_cold, ss_rc_low and ff_rc_high. At
ff_lowv_hot it reads +0.21 to +2.30%. ``amp_ok`` rises at 81.8 to 86.0% and
falls at 74.5 to 78.1% of the regulated amplitude, which is 295 to 305 mV at
a vamp of 0.300 V. No matched device is smaller than before, and the vamp
pair, the shift mirror and the replica are larger. With the estimate of note
13, the vamp pair (pfet_lvt 10 × 4) now has an offset sigma of 2.4 mV, the
shift mirror (pfet_lvt 8 × 8) 1.9 mV, and the followers against the
replica (nfet_lvt 40 × 1, 16 × 1) 1.6 mV, against 4.9, 3.9 and 2 mV before.

The planted fault that draws R6 at 8.4 µm for 4.8 µm then moved the reading
by only −3.4 to −0.8% at tt (detector bench with the fault), inside the
±8% of ``detector_reading``. It stays in the sign-off as a listed miss. A
second fault, R6 at 48 µm, reads −24% there and is caught.

22. Closed-loop runs slowed by the ready logic's clock bridge
=============================================================

CI took 44.9 minutes against an aim of 30, and the runs that carry the
ready logic took twice as long as those without it. Over the first 3 µs of
the osc deck at tt (schematic, extracted rgc and vga), ngspice accepted
12,386 time points and rejected 3,405 with the logic in place, against 8,645
and 1,397 with the analog core alone, and took 38.5 s against 19.8 s. The
kit buffers at the logic's inputs cost almost nothing (8,782 and 1,464). The
cost is the adc_bridge, which queues an event at the time point where clk
crosses its threshold, twice in each cycle. Its rise and fall delays, the
delay of d_cosim and KLU in place of Sparse changed the count of time points
by nothing or by less than 10%. Fix: the start-up bench and the model
bench's closed loop run the analog core, since the logic does not act on the
amplitude. The mismatch samples of osc stop at 20 µs, where the amplitude
of a tt sample on 35 kΩ was 0.13% below its value at 26 µs (runs of the
sign-off deck without the logic). The model bench's closed loop starts from
3 µA and stops at 20 µs instead of 0.1 µA and 32 µs. Its amplitude error
then read 2.7%, 6.4% and 5.9% at tt, ss_cold and ff_hot on 8.8 kΩ (model
bench, schematic with extracted rgc and vga).

23. Model ready unknown in runs without a clock
================================================

The model bench's full-Q runs hold clk low, and their ready was unknown
once en_int and amp_ok rose. Cause: the model's en_int and amp_ok are low
from time 0 with no edge, so the asynchronous clear of ``phasetia_ctrl``
never acted in Icarus, and the counter stayed unknown until clk ran. The
real clear holds the flops reset while it is low. Fix: the model feeds the
logic unknown inputs for the first picosecond and holds ready low for two,
which gives the clear its edge. The full-Q run then reads no unknown and no
ready, and the logic bench still reads 0 failures, and 5 with the planted
clear-level fault.

24. Drive overshoot on start and restart
========================================

The drive peaked at 2.4 to 3.2 times the regulated amplitude on every start
and restart, because ``vctrl`` parked at 1.285 V and the integrator slewed
at about 0.26 V/µs. Six designs were tried at tt on both branches
(diagnostic runs).

A precharge to 0.55 vdd through the old divider, a clamp from a copy of the
vga's M23 and R9, and a 15 µA switched attack at 110% gave a peak of 1.62
on 8.8 kΩ and a t90 of 18.2 µs on 35 kΩ. With C3 returned to vss the
divider (about 180 kΩ against 5 pF) left ``vctrl`` at 0.55 V when
``en_int`` rose, and the attack drove ``vctrl`` from 0.94 to 0.52 V, which
left 22 mV of drive. A proportional attack and a divider held until the
reference had settled read 1.72 and 1.84. The 10% tap gave only 3.4 mV
above ``rep_t``, because the ladder's shift is about 34 mV and not 0.4
vamp, so the attack stayed on in regulation. The hold was also charged to
0.91 V by the drive common mode, which starts at 1.47 V after enable, and
``amp_ok`` rose falsely at 1.5 µs and released the clamp.

With the hold emptied until the reference settles and a 12 mV tap, 8.8 kΩ
still read 1.60, and attacks at 105 to 108% (proportional up to 16 µA, or
switched at 4 µA) read 1.76 to 1.78. Cause: the 35 kΩ branch needs four
times the transimpedance of the 8.8 kΩ branch, so any clamp that starts
35 kΩ in time leaves 8.8 kΩ a loop gain near 12 and a growth constant of
0.33 µs. The weak-inversion rectifier charges the hold only on the crests
and lags a crest that grows that fast, so the hold crossed the threshold
when the drive was already near 130%.

Fix: the clamp is lowered as the amplitude grows, by a pair that compares
the hold with ``rep_t`` and adds its current to the clamp's copy of the
control current. With 6 µA in that pair and 11 µA of clamp reference, the
clamp sits near 0.96 V at tt with no amplitude and falls by about 0.08 V by
90% (startup at tt), so 8.8 kΩ arrives with a loop gain near 5. The integrator, the clamp
and the attack are held until a timer of about 0.7 µs after ``en_int``,
and ``vctrl`` is precharged to 0.28 vdd (0.51 V at tt), below every
regulated point, then raised to the clamp by 3 µA beside the integrator.
The attack is a comparator that sinks 4 µA (0.8 V/µs on C3) while the hold,
filtered by 100 kΩ and 0.2 pF, is above a replica of a tap above ``ref_t``
(R11). A faster attack was not kept, because the hold falls at only about
0.4 V/µs, and an attack faster than that drove the gain below the regulated
point before the hold could follow (sag to 48%).

With the tap 9 mV above ``ref_t`` (108%), agcstep at ff_hot read 41.3°
(8.8 kΩ) and 29.0° (35 kΩ), with crossovers of 939 and 882 kHz and a loop
gain that rose from 100 to 400 kHz, because the injected tones moved the
hold across the attack's threshold and the comparator added gain on their
crests. At 18 mV (R11 L = 22 µm, about 116%) agcstep at ff_hot reads 68.8°
and 69.0° at 389 and 326 kHz.

On a restart the resonator still swings at about half its current, and the
3 µA ramp drove the drive to 1.57 times its regulated value. The ramp is
now cut once the hold is about 50 mV below ``rep_t`` (near 60% of the
amplitude) by a pair with a 4:1 width ratio, and the rest of the rise is at
the integrator's own rate. The restart still reads 1.58 to 1.64 in the
enpulse bench (section 2), for two reasons. At tt and ss_cold the peak lies within
0.3 µs of ``en`` rising, while ``vctrl`` still sits at its precharge: the
drive common mode jumps from 0.56 to 1.41 V, ``xp`` falls to 2 mV and the
drive swings ±0.55 V differentially for about 0.3 µs, which comes from the
signal path's enable with the resonator still swinging. Then ``rep_t``
overshoots to about 0.80 V (0.655 V settled) and returns only about 0.5 µs
after the timer ends, so the ramp and the integrator read no amplitude and
raise ``vctrl`` while the drive is already near 90%. That gives the second
peak, 1.36 at tt (417 mV) and the largest one at ff_hot (1.64, 0.73 µs
after ``en``).

The attack threshold sets a trade-off. At 108% the start-up at ss_cold on
35 kΩ settled within ±10% in 11.9 µs, but at ff_hot the agcstep tones
tripped the attack and the gain-control margin fell to 29°. At 116% (the
final circuit) the margin reads 68.8 and 69.0° at ff_hot, and that start-up
settles in 15.33 µs against 15, which stands in ``signoff/pending``. A
threshold between the two was not tried. The restart peak read 1.58 to 1.64
with the ssf of note 20 and 1.48 (tt), 1.20 (ss_cold) and 1.53 (ff_hot) with
the ssf of note 30 on 8.8 kΩ (enpulse, extracted rgc and vga), so it stands
in ``signoff/pending`` at ff_hot.

With C3 returned to vss the supply bench reads 1.2 ps/mV at tt (2.95 with
C3 at vdd) and 0.9 at ff_hot, but 3.4 to 3.6 ps/mV at ss_cold against 2
(supply bench on the final circuit, extracted rgc and vga). The path by
which the ripple reaches the clock at ss_cold was not traced, and that row
stands in ``signoff/pending`` with no attempt made on it yet.

25. amp_ok rose with no amplitude
=================================

``amp_ok`` rose within 1 ns of ``en_int`` because the hold kept its charge
while disabled and the reference took about 0.5 µs to return. Emptying the
hold only while ``en_int`` is low was not enough: the drive common mode
starts at 1.47 V after enable and charged the hold to 0.91 V, and
``amp_ok`` rose falsely 0.6 µs later. Fix: a timer (0.25 µA into 0.29 pF)
starts at ``en_int``, and until it ends the hold is emptied (M63), the
integrator's tail is open (M76), ``amp_ok`` is gated low (M54, M56), and
the clamp, ramp and attack are off. ``amp_ok`` first rises once the drive
is near 84% of its amplitude (osc prints the difference as
``ok_after_us``).

C3 returns to vss, so ``vctrl`` no longer follows the supply above the
gain-control crossover. With C3 at vss, ``vctrl`` no longer rides up with
the supply ramp, so the precharge divider (R7, R8) is a quarter of its old
value and stays connected until the timer ends. The supply-ripple figure
itself is the main session's bench and was not run here.

26. Model frequency read through the simulator's own step
=========================================================

At tt and Q 200 the transistors' closed loop ran at −518 ppm (35 kΩ) and
−433 ppm (8.8 kΩ) from f0, and the model at −312 and −149 ppm. With steps of
up to 0.5 ns the trapezoidal rule shortens the simulated period by
(ω0·h)²/12, 264 ppm, which a resonator alone at a fixed 0.5 ns step shows
exactly (−264.4 ppm, one-line LC deck). Cause: the transistor figure held the
integration error, and the model's frequency used the open-circuit phase of
Zt over the unloaded Q, without the input and output reactances or the
feedthrough. Fix: the closed loop of the model bench ends in a window of
0.7 µs whose steps are held under 0.05 ns by a 3.3 GHz tone on an isolated
RC (an option cannot change the step of a paused run, and breakpoints cut the
integration order). The bench checks the largest step in the window, and
the resonator bench shows the free ringing of the branch at a fixed 0.05 ns
step within 3 ppm of the damped frequency (−2.28 ppm). The chain run now
measures the loop impedance that the motional branch sees (a current source
in its place, pads, electrode and feedthrough capacitance in the deck), and
the model runs at f0·(1 + Im zl/(2·q·rm)) and grows with Re zl − rm. At tt
on 35 kΩ the transistors read −276.4 ppm and the model −274.7 ppm
(model bench, schematic with extracted rgc and vga).

27. Drawn pairs out of balance by up to 16%
===========================================

The symmetry bench reads the extracted netlist that signoff builds and sums
the capacitors on each net. On the landed layouts it read the totals below
(extracted rgc and vga, ``signoff sim signoff/phasetia.toml symmetry``). The
vga's pair islands ran A B B A, so the p source track ran 1.6 µm further than
the n track and crossed both n islands. Its tails and loads ran AAAABBBB on
one split track, the rgc sinks AABB, and the rgc's M13 and M14 stood 21 µm
apart. The rgc's n cascode bar lay next to the ``pb`` bar, and its risers
were 0.8 µm longer than those of the p half, because they passed the p bar to
reach their own. The vga's common-mode pair (``fta``, ``ftb``) ran on band
tracks whose neighbours differed (``ftb`` beside ``pm`` over its whole
length) and whose spans differed.

The rgc was repaired first. The sinks became one row of dummy, M5, M6, M6,
M5, dummy in units of two fingers on one drain (four fingers of 6 µm for each
device in place of two of 12 µm, so the drain area is unchanged), and M13 and
M14 became one row in the same order on the centre line, with M12 drawn as
two halves of 1.4 µm, one on each side of the row. Each drain track runs on
to the mirror image of its partner's far end. This gave 3.8% on ``inp`` and
``inn`` and 3.5% on ``gbp_i`` and ``gbn_i``. Every riser was then drawn on to
the far bar of its stacked pair, with its via on its own bar, and the ``pb``
bar was moved 2.6 µm clear of the n cascode bar, which gave 0.6% on the gate
bars and 2.8% on the inputs. Drawing each trunk over the ends of both halves
gave 2.45% on the inputs, and placing the cascode row's p tracks below its n
tracks (the booster and sink rows have them above) gave the final 1.10%.

In the vga, the tail and load rows became dummy, p, n, n, p, dummy with a
drain track for each half, and the trunks of both halves span the same
heights. The pair first became ten islands, dummy, A B B A B A A B, dummy,
with fingers of 3 µm, which gave 1.48% on the sources and 0.38% on the
outputs, but doubled the chain's gain expansion (note 35). It is now seven
islands of the schematic's 6 µm fingers, dummy, A, B, dummy, B, A, dummy,
with every track running on to the mirror image of its partner's far end.
A plain A B B A with such tracks read 2.97% on the sources, because only
the p islands stood beside a dummy (``sp`` took 1.4 fF more to ``vss``).
The dummy at the centre gives every island a dummy on one side and the
other half on the other, and the sources read 1.02%. The side
columns held R12 under R6 and R3 on the p side and nothing in that place on
the n side. R12 is now two series halves of L = 187.5 µm, one under each
side's inner columns, joined by a control track across the foot of the core
(netgen merges them into the schematic's 375 µm). The new track made the
lower of the two tail tracks take most of its coupling, so the sources read
2.27% (``sn`` 41.86 fF against ``sp`` 40.94 fF). Raising both tail tracks
3 µm above the middle of the row gave 0.51%.

The common-mode pair took four tries. Moving the spine gate tracks between
``ftb`` and ``pm`` gave 11.5%. Placing ``vcm`` and ``cm_i``, which span only
their own gates, on either side of the pair gave 9.7%. Drawing both tracks
over the span of both sources, so that each crosses the same leads and
risers, gave 1.84%. Placing the pair last in the band, where every lead of
the band crosses both of its tracks, gave 0.51%.

The table below gives the totals of each pair before and after (fF).

.. list-table::
   :header-rows: 1

   * - Block
     - Pair
     - Before
     - Imbalance before
     - After
     - Imbalance after
   * - rgc
     - inp, inn
     - 30.551, 31.367
     - 2.67%
     - 33.104, 33.469
     - 1.10%
   * - rgc
     - outp, outn
     - 15.594, 15.529
     - 0.42%
     - 17.837, 17.573
     - 1.50%
   * - rgc
     - gbp, gbn
     - 14.059, 14.160
     - 0.72%
     - 14.104, 14.041
     - 0.45%
   * - rgc
     - gbp_i, gbn_i
     - 8.583, 9.530
     - 11.03%
     - 8.964, 9.088
     - 1.39%
   * - rgc
     - zp, zn
     - 12.013, 12.013
     - 0.00%
     - 11.494, 11.494
     - 0.00%
   * - vga
     - inp, inn
     - 98.769, 98.774
     - 0.01%
     - 98.779, 98.779
     - 0.00%
   * - vga
     - gp, gn
     - 93.552, 93.215
     - 0.36%
     - 93.974, 94.365
     - 0.42%
   * - vga
     - sp, sn
     - 38.828, 36.590
     - 6.12%
     - 39.857, 40.265
     - 1.02%
   * - vga
     - outp, outn
     - 17.906, 17.426
     - 2.75%
     - 18.770, 18.844
     - 0.39%
   * - vga
     - fta, ftb
     - 11.440, 13.248
     - 15.81%
     - 16.151, 16.233
     - 0.51%

The worst imbalance fell from 15.8% to 1.50%. The imbalance is the
difference of the two totals against the smaller. Stubs of equal span
raised several totals by up to 5 fF. The ac bench at tt and 27 °C reads
100.56 dBΩ and −6.71° at the 8.8 kΩ point, against 100.55 dBΩ and −6.49° in
the datasheet's run of the landed layouts.

28. Loop gain read 2% off at the lowest agcstep tone
====================================================

The agcstep tones stood on an octave grid (50, 100, 200, 400 kHz, and
2.2 − 1.5 MHz = 700 kHz), so the detector's second-order products of two
tones landed on a third. They now stand on odd multiples of 50 kHz (50,
150, 250, 450, 750 kHz, 1.05, 1.55 and 2.15 MHz), where no sum or difference
of two tones is a third. With a tone of a single period in the 20 µs window
the measurement's own fit failed: it alternated four rounds of fitting the
drift line and the tones, but a tone of one period correlates 0.78 with a
ramp, so the rounds had not converged. On the synthetic loop of the tests
(60° at 450 kHz) it read |T| 2% low at 50 and 450 kHz, and the loop with
its sign swapped read −122.2° for −120°. Fix: the tones are fitted together
with the line in one step (the ramp's share of each tone is taken out
exactly, the signal's mean first), and the test loop reads 60.3° and
−119.7° on the new grid.

29. Mismatch samples with the ready logic cost four times the analog core
=========================================================================

Over the first 3 µs of the osc deck at tt the whole IP took 12,620 time
points and 38 s, and the analog core alone 6,156 points and 9.7 s. Two ways
to run the mismatch samples without the logic failed. ngspice's ``.if`` on
the kit's ``MC_MM_SWITCH`` left every parameter of the kit's models
undefined, whatever the condition. Holding the clock bridge's threshold
above the supply with ``altermod`` changed neither the count of points nor
the time, so the cost is the co-simulation itself, not the bridge's events
(this corrects the cause named in note 22). Fix: osc runs the analog core at
every corner and sample, and the rows on ``ready`` are taken from enpulse,
which runs the whole IP with the logic at every corner on both branches.

30. Signal path short of headroom on the crest when hot
=======================================================

The headroom bench (``benches/headroom.sp``) drives the open chain to a
300 mV crest at both regulated points and prints the smallest
Vds − Vdsat of every signal-path device that works in saturation. At
fast, 1.62 V, 105 °C the ssf follower M3 read −25 and −42 mV at the
79.3 and 91.0 dBΩ points, and at slow, 1.62 V, 105 °C it read −0.2 and
−28 mV, so heat and not process set it. The vga pair read 49.6 mV at
ss_cold and 33 mV at slow, 1.62 V, 105 °C, and its sinks 44 mV at fast,
1.62 V, 105 °C. The start-up run at slow, 1.62 V, 105 °C read a
common-mode swing of 10.0% of the amplitude, a second harmonic of 27 mV
per side from the follower in triode. Cause: the drive common mode was
the Vsg of M3 alone, which fell to 0.88 V at fast and hot and 0.91 V at
slow and hot, while the shunt gate ``xp`` stays near 0.4 V. A wider or
narrower M3 does not help, because Vsg and Vdsat move together.

Fix: the gate feeds R3 and R4 return to ``glev``, a ratio-matched divider
at about 0.59 vdd (R7, R8) less the Vsg of a replica of M3 at its current
density (M13, 2.5 µA from M14). The drive common mode then follows the
divider and not the follower, about 1.0 V at 1.62 V. At slow and cold the
replica needs more than the divider gives, so ``glev`` stays near vss and
the common mode is the follower's Vsg as before. The vga sinks M5 and M6
are twice as wide, with the reference M0 and every ibias mirror of the vga
doubled with them, and 3% over the fixed loads' share, because the weak
common-mode loop had let the output common mode rise 60 mV when the wider
sinks carried 4% less.

The headroom before and after is listed below (headroom bench, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, mV
     - After, mV
     - Device after
     - Drive common mode after, V
   * - tt
     - 97.2
     - 128.1
     - vga M2
     - 1.113
   * - ss_cold
     - 49.6
     - 99.9
     - vga M2
     - 1.142
   * - ff_hot
     - not run
     - 143.7
     - ssf M6
     - 1.135
   * - fast, 1.62 V, 105 °C
     - −42.4
     - 68.3
     - ssf M6
     - 0.992
   * - slow, 1.62 V, 105 °C
     - −27.9
     - 68.4
     - vga M2
     - 1.010

The ssf and vga rows after are from the final ssf and the vga of attempt 1
below, whose sinks and pair bias are those of the final vga. The start-up
bench at slow, 1.62 V, 105 °C then read a common-mode swing of 7.05% (from
10.01%), at an amplitude of 288 mV.

The divider was set in three steps at fast, 1.62 V, 105 °C: at 0.66 vdd the
common mode was 1.067 V and the output source M6 read −0.9 mV, at 0.62 vdd
1.026 V with M6 at 35 mV and M3 at 119 mV, and at 0.59 vdd 0.99 V with 68
and about 100 mV. The common mode rises with supply, to 1.11 V at tt and
1.14 V at ff_hot (0.86 V before), which the detector sees.

The vga part of this fix (wider sinks with their mirrors) was simulated
from the schematic only. The drawn vga does not carry it yet, so the
sign-off circuit keeps the vga as drawn and only the ssf's gate level. The
vga pair and sinks keep positive headroom at the crest at every corner and
crossing that was run (33 mV at slow, 1.62 V, 105 °C). ``make crossings``
was not rerun on the final circuit.

31. vga expansion judged on the fundamental
===========================================

vgalin now writes each drive waveform and its post script
(``figures.tcl vgalin``) takes the gain from the fundamental, a DFT over
the last whole periods with the first point interpolated, because the gain
control acts on the fundamental. With the design of note 20 the bench read
+0.0558 dB at ss_cold on the fundamental against +0.036 dB on the crest
(schematic). The rise was at the 79.3 dBΩ point, where M29 was the only
conducting segment at 0.19 V of overdrive, in moderate inversion, and the
vga itself rose 0.045 dB from 10 to 360 mV (diagnostic deck, schematic).

Attempt 1 (dropped): about 5 kΩ of res_high_po in series with M29 on each
side (R13, R14) and gb 0.8 V below ga, so that M29 ran at 0.40 V of
overdrive. The 79.3 dBΩ point then fell 0.013 dB and rise_db read +0.0153 dB
at ss_cold, from the 91.0 dBΩ point at 60 mV. The series resistance
flattened the control curve at the 79.3 dBΩ point to about 22 dB/V at
ss_cold, which would slow the gain-control loop there.

Attempt 2 (kept in part): M29 at L = 0.9 µm (the longest native bin, whose
threshold is 0.26 V against 0.11 V at L = 0.6) on a ga that rises 1.5 times
as fast (R10 L = 375). M29 then runs at 0.31 V of overdrive at ss_cold and
the vga compresses at the 79.3 dBΩ point (−0.011 dB at 60 mV, −0.087 dB at
360 mV), with 91 dB/V of control slope there. The 91.0 dBΩ point still rose
0.014 dB at 60 mV, where M30 sat at 0.14 V of overdrive (diagnostic deck,
ss_cold).

Attempt 3 (kept): M30 at L = 0.9 on a gb that rises 1.5 times as fast
(R11 L = 375), so it sits at 0.22 V of overdrive at the 91.0 dBΩ point.
vgalin then reads the figures below (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - rise_79_db
     - rise_91_db
     - rise_db
   * - ss_cold
     - +0.0041
     - +0.0079
     - +0.0079
   * - tt
     - −0.0199
     - +0.0026
     - +0.0026

The row still misses by +0.008 dB at ss_cold. What is left is the ssf's own
step: from 10 to 60 mV its gain rises 0.013 dB at both points and then stays
flat, with ``reltol`` 1e-4 or 1e-6 alike, so it is not a numerical effect.
Raising the follower sinks to 60 µA and the output sources to 260 µA cut the
step only to 0.011 dB (diagnostic deck), and was not kept. The vga would
have to compress about 0.5 dB at 360 mV to cancel it at 60 mV.

Attempts 2 and 3 change the vga's control devices, which the drawn vga does
not carry yet, so the sign-off circuit keeps the drawn vga and vgalin reads
it on the fundamental. The row stays in ``signoff/pending`` with the
sign-off figure.

32. rgc outputs shorted to the booster drains
=============================================

Once the sink row was 6 µm shorter, LVS reported ``outn`` and ``gbn``
shorted. Cause: the rows above moved down, and the via at the foot of the n
output trunk (the lower head of R2, 16.27 µm) landed on the n booster drain
track at 16.00 µm. Fix: the ``pb`` bar clearance of note 27 was set at
2.6 µm, not 2.0 µm, which puts that via 0.9 µm above the track.

33. rgc side columns out of room
================================

With the shorter sink row, DRC found the m3 pad under R5 (and R6) 1.2 µm from
the bottom plate of C1 (capm.11, capm.2b), and then, with R5 placed from the
capacitor, R5's upper head against R3's lower head (poly.2, li.3). Fix: R5
and R6 are placed 1.7 µm above their capacitors, and the rows above the sinks
are lifted 1.8 µm, so that each column holds R3 over R5 over C1 as before.

34. vga pair islands lost their drains
======================================

With islands of 3 µm, LVS found six unconnected source and drain nets and
DRC found m1 and m2 spacing errors. Cause: the drain tracks at ±1.5 µm and
the dummy track at +2.5 µm lay outside the new diffusion, and the load's p
drain track met the M8 track 0.5 µm away at the output channel. Fix: the
pair's tracks moved to ±0.3 and ±0.9 µm, the dummy islands were tied to the
ring by first metal across their contacts, and M8 and M9 drain onto the load
track of their half. The last two remain with the islands of note 35, and
the middle dummy is tied to its own lower gate pad, which the ring holds at
``vss``.

35. vga gain expansion doubled by the pair's finger width
=========================================================

After note 27, vgalin at ss_cold read a rise of 0.1023 dB at the 79.3 dBΩ
point (``vctrl`` 0.658 V) against 0.0484 dB (0.662 V) with the landed
layouts (extracted rgc and vga). The row is already on the pending list at
0.048 dB. Drawing the sources' tracks outside the drains, which cut the
``sp`` to ``sn`` capacitance from 6.30 to 5.40 fF, left 0.1032 dB, and
drawing R12 whole again left 0.1028 dB. The landed vga with the new rgc read
0.0516 dB and the new vga with the landed rgc 0.0994 dB, so the cause lay in
the vga. Cause: the fingers of the pair, 3 µm in place of the schematic's
6 µm. The schematic chain with ``nf=4`` on M1 to M4 reads 0.0879 dB against
0.0362 dB with ``nf=2`` (vgalin, schematic), because the narrow fingers
change the pair's threshold and gm in the kit's continuous models and move
the regulated point lower on ``vctrl``. Fix: the pair keeps fingers of
6 µm in the order of note 27, and vgalin at ss_cold reads 0.0477 dB
(extracted rgc and vga).
