* phasetia model bench: agc
*==============================================================================
* agc.sp   Bias start, detector table, integrator and amp_ok of the agc
*==============================================================================
* en rises at 0.5 us. The drive pins then carry 320 mV and 280 mV for the
* integrator's slopes, a staircase of amplitudes for the detector table, and
* a ramp from 200 to 360 mV and back at 20 mV/us for the amp_ok thresholds,
* and last a 50 mV step of vamp for the replica's slope. The drive's common
* mode vcm_in is the chain's, set by scripts/modelbench.tcl.

.param f0     = 17.93e6
.param vset   = 0.300
.param cpad   = 4p
.param c0     = 30f

* Supply, bias, enable
vsup     vdd      0        {vdd}
ven      en       0        pwl(0 0 0.5u 0 0.51u {vdd})
xbias    vdd 0 en en_int bias_ok vcm ib_rgc ib_vga ib_ssf ib_agc ib_clk  bias

* Differential drive, peak differential amplitude in volts on env
venv     env      0        pwl(0 0.32 4u 0.32 4.001u 0.28 6u 0.28
+                              6.001u 0    7u 0    7.001u 0.1  8u 0.1
+                              8.001u 0.2  9u 0.2  9.001u 0.25 10u 0.25
+                              10.001u 0.3 11u 0.3 11.001u 0.35 12u 0.35
+                              12.001u 0.4 13u 0.4 13.001u 0.5 14u 0.5
+                              14.001u 0.6 15u 0.6 15.001u 0.2 16u 0.2
+                              24u 0.36 25u 0.36 33u 0.2)
bsp      srcp     0        v = {vcm_in} + v(env) / 2 * sin(2 * pi * {f0} * time)
bsn      srcn     0        v = {vcm_in} - v(env) / 2 * sin(2 * pi * {f0} * time)
rsp      srcp     inp      50
rsn      srcn     inn      50
cpad_p   inp      0        {cpad}
cpad_n   inn      0        {cpad}
c0_p     inp      0        {c0}
c0_n     inn      0        {c0}

* Amplitude reference through 10 kOhm
vref     ref      0        pwl(0 {vset} 33u {vset} 33.1u {vset + 0.05})
rref     ref      vamp     10k

xagc     vdd 0 inp inn vamp en_int vctrl amp_ok ib_agc vfb vfb  agc

.control
set num_threads=1
save v(env) v(en) v(amp_ok) v(vdd) v(bias_ok) v(vctrl) v(xagc.hold) v(xagc.rep_t)
tran 0.5n 34u 0 1n

* bias start and parked vctrl
let half = v(vdd) / 2
let ok_level = v(bias_ok) - half
meas tran t_ok when ok_level = 0 rise = 1
meas tran v_park find v(vctrl) at = 0.45u
let t_bias = t_ok - 0.5u
echo "param t_bias $&t_bias"
echo "param v_park $&v_park"

* integrator: slopes at 320 and 280 mV against hold less replica
meas tran vc_a find v(vctrl) at = 3.2u
meas tran vc_b find v(vctrl) at = 3.9u
meas tran vc_c find v(vctrl) at = 5.2u
meas tran vc_d find v(vctrl) at = 5.9u
meas tran h_hi avg v(xagc.hold) from = 3.2u to = 3.9u
meas tran h_lo avg v(xagc.hold) from = 5.2u to = 5.9u
meas tran r_hi avg v(xagc.rep_t) from = 3.2u to = 3.9u
meas tran r_lo avg v(xagc.rep_t) from = 5.2u to = 5.9u
let slope_hi = (vc_b - vc_a) / 0.7u
let slope_lo = (vc_d - vc_c) / 0.7u
let kint = -(slope_hi - slope_lo) / ((h_hi - r_hi) - (h_lo - r_lo))
echo "param kint $&kint"
echo "slopes $&slope_hi $&slope_lo"

* detector table, hold less replica, last 0.4 us of each step
meas tran rep avg v(xagc.rep_t) from = 10.6u to = 11u
meas tran h000 avg v(xagc.hold) from = 6.6u  to = 7u
meas tran h100 avg v(xagc.hold) from = 7.6u  to = 8u
meas tran h200 avg v(xagc.hold) from = 8.6u  to = 9u
meas tran h250 avg v(xagc.hold) from = 9.6u  to = 10u
meas tran h300 avg v(xagc.hold) from = 10.6u to = 11u
meas tran h350 avg v(xagc.hold) from = 11.6u to = 12u
meas tran h400 avg v(xagc.hold) from = 12.6u to = 13u
meas tran h500 avg v(xagc.hold) from = 13.6u to = 14u
meas tran h600 avg v(xagc.hold) from = 14.6u to = 15u
let d000 = h000 - rep
let d100 = h100 - rep
let d200 = h200 - rep
let d250 = h250 - rep
let d300 = h300 - rep
let d350 = h350 - rep
let d400 = h400 - rep
let d500 = h500 - rep
let d600 = h600 - rep
echo "hold 0    $&d000"
echo "hold 0.1  $&d100"
echo "hold 0.2  $&d200"
echo "hold 0.25 $&d250"
echo "hold 0.3  $&d300"
echo "hold 0.35 $&d350"
echo "hold 0.4  $&d400"
echo "hold 0.5  $&d500"
echo "hold 0.6  $&d600"

* detector pole from the step of 0.4 to 0.5 V
let h63 = h400 + 0.632 * (h500 - h400)
meas tran t63 when v(xagc.hold) = h63 cross = 1 from = 13.001u to = 14u
let tau_det = t63 - 13.001u
echo "param tau_det $&tau_det"

* amp_ok on the ramps
let ok_above = v(amp_ok) - half
meas tran t_rise when ok_above = 0 rise = 1 from = 16u to = 24u
meas tran t_fall when ok_above = 0 fall = 1 from = 25u to = 33u
meas tran a_rise find v(env) at = t_rise
meas tran a_fall find v(env) at = t_fall
echo "ok_amplitudes $&a_rise $&a_fall"

* replica against vamp, from the 50 mV step of vamp at 33 us
meas tran rep_low  avg v(xagc.rep_t) from = 32.6u to = 33u
meas tran rep_high avg v(xagc.rep_t) from = 33.6u to = 34u
let krep = (rep_high - rep_low) / 0.05
echo "param krep $&krep"
.endc
