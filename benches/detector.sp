* phasetia detector bench
*==============================================================================
* detector.sp   agc detector reading and amp_ok thresholds
*==============================================================================
* The drive pins are taken at a common mode of 0.9 V. The agc is fed by the
* real bias cell with en tied to vdd, so en_int comes from bias_ok.

.param f0     = 17.93e6
.param vcm_in = 0.9
.param vset   = 0.300
.param cpad   = 4p
.param c0     = 30f

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------
vsup     vdd      0        {vdd}
xbias    vdd 0 vdd en_int bias_ok vcm ib_rgc ib_vga ib_ssf ib_agc ib_clk  bias

*------------------------------------------------------------------------------
* Differential drive, peak differential amplitude in volts on env
*------------------------------------------------------------------------------
* 240, 300 and 360 mV, then 200 mV up to 360 mV and back at 10 mV/us
venv     env      0        pwl(0 0.24 2u 0.24 2.001u 0.30 4u 0.30 4.001u 0.36
+                              6u 0.36 7u 0.20 9u 0.20 25u 0.36 26u 0.36 42u 0.20)
bsp      srcp     0        v = {vcm_in} + v(env) / 2 * sin(2 * pi * {f0} * time)
bsn      srcn     0        v = {vcm_in} - v(env) / 2 * sin(2 * pi * {f0} * time)
rsp      srcp     inp      50
rsn      srcn     inn      50
cpad_p   inp      0        {cpad}
cpad_n   inn      0        {cpad}
c0_p     inp      0        {c0}
c0_n     inn      0        {c0}

*------------------------------------------------------------------------------
* Amplitude reference through 10 kOhm
*------------------------------------------------------------------------------
vref     ref      0        {vset}
rref     ref      vamp     10k

xagc     vdd 0 inp inn vamp en_int vctrl amp_ok ib_agc vfb vfb  agc

.control
set num_threads=1
save v(ref) v(env) v(amp_ok) v(vdd) v(en_int) v(xagc.hold) v(xagc.rep_t)

tran 0.5n 42u 0 1n

*------------------------------------------------------------------------------
* Mean hold and replica at each amplitude
*------------------------------------------------------------------------------
meas tran hold_240 avg v(xagc.hold) from = 1.5u to = 2u
meas tran hold_300 avg v(xagc.hold) from = 3.5u to = 4u
meas tran hold_360 avg v(xagc.hold) from = 5.5u to = 6u
meas tran rep_set  avg v(xagc.rep_t) from = 1.5u to = 6u
meas tran ripple_mv pp v(xagc.hold) from = 3.5u to = 4u
let ripple_mv = ripple_mv * 1000
let det_gain = (hold_360 - hold_240) / 0.06
set h240 = "$&hold_240"
set h300 = "$&hold_300"
set h360 = "$&hold_360"

*------------------------------------------------------------------------------
* Regulated amplitude, where the mean hold meets the replica
*------------------------------------------------------------------------------
let a_reg = 0
if rep_set >= hold_240 and rep_set <= hold_300
  let a_reg = 240 + 60 * (rep_set - hold_240) / (hold_300 - hold_240)
end
if rep_set > hold_300 and rep_set <= hold_360
  let a_reg = 300 + 60 * (rep_set - hold_300) / (hold_360 - hold_300)
end

*------------------------------------------------------------------------------
* amp_ok on the slow ramps
*------------------------------------------------------------------------------
let half = v(vdd) / 2
let ok_above = v(amp_ok) - half
meas tran ok_before find v(amp_ok) at = 8.9u
meas tran t_rise when ok_above = 0 rise = 1 from = 9u to = 25u
meas tran t_fall when ok_above = 0 fall = 1 from = 26u to = 42u
meas tran a_rise find v(env) at = t_rise
meas tran a_fall find v(env) at = t_fall
let okrise_pct = 0
let okfall_pct = 0
if a_reg > 0
  let okrise_pct = 100 * a_rise * 1000 / a_reg
  let okfall_pct = 100 * a_fall * 1000 / a_reg
end
let good_ramp = (a_reg gt 0) and (ok_before lt 0.2) and (t_rise gt 9u) and (t_fall gt 26u)

*------------------------------------------------------------------------------
* Reading in the vamp scale from the replica's dc transfer
*------------------------------------------------------------------------------
* 5 mV steps, because at -40 C every point can need gmin stepping, and the
* transfer is straight enough between them for the interpolation of meas
dc vref 0.15 0.50 0.005
meas dc vbal_240 find v(ref) when v(xagc.rep_t) = $h240
meas dc vbal_300 find v(ref) when v(xagc.rep_t) = $h300
meas dc vbal_360 find v(ref) when v(xagc.rep_t) = $h360
let err_240 = 100 * (1000 * vbal_240 - 240) / 240
let err_300 = 100 * (1000 * vbal_300 - 300) / 300
let err_360 = 100 * (1000 * vbal_360 - 360) / 360

if vbal_240 > 0.15 and vbal_240 < 0.5 and vbal_360 > 0.15 and vbal_360 < 0.5
  echo "err_pct = $&err_240"
  echo "err_pct = $&err_300"
  echo "err_pct = $&err_360"
else
  echo "error: reading outside the vamp sweep"
end
* Where amp_ok cannot be read, its figures are left out, so that its rows
* read as not measured while the reading above still counts
if tran1.a_reg = 0
  echo "detector: the regulated amplitude lies outside 240 to 360 mV"
end
if tran1.good_ramp > 0
  echo "areg_mv = $&tran1.a_reg"
  echo "okrise_pct = $&tran1.okrise_pct"
  echo "okfall_pct = $&tran1.okfall_pct"
else
  echo "detector: amp_ok did not switch on the ramps"
end
echo "det_gain = $&tran1.det_gain"
echo "ripple_mv = $&tran1.ripple_mv"
.endc
.end
