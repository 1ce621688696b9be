* lame_resonator bench
*==============================================================================
* resonator.sp   Resonator model branch, start and hardening checks
*==============================================================================

.param f0     = 17.93e6
.param rmb    = 8.8e3
.param qlow   = 200
.param qfull  = 889539
.param i0     = 0.1u
.param vc0    = {i0*qlow*rmb}
* charge at 100 mV on 8.8 kOhm at resonance, as a voltage at xp
.param iref   = {0.1/rmb}
.param vref_l = {iref*qlow*rmb}
.param vref_h = {iref*qfull*rmb}
* small-amplitude twins run at 1/100 of the drive
.param small  = 0.01

.model res_low   lame_resonator q={qlow}  rm={rmb}
.model res_full  lame_resonator q={qfull} rm={rmb}
.model bra_low   lame_resonator q={qlow}  rm={rmb} cf=0
.model bra_full  lame_resonator q={qfull} rm={rmb} cf=0

*------------------------------------------------------------------------------
* Branch admittance, 1 V differential ac
*------------------------------------------------------------------------------
na_low   adp adn asp asn axp axn bra_low
vadp     adp 0   dc 0 ac 0.5
vadn     adn 0   dc 0 ac 0.5 180
vasp     asp 0   0
vasn     asn 0   0

nb_full  bdp bdn bsp bsn bxp bxn bra_full
vbdp     bdp 0   dc 0 ac 0.5
vbdn     bdn 0   dc 0 ac 0.5 180
vbsp     bsp 0   0
vbsn     bsn 0   0

*------------------------------------------------------------------------------
* Start from .ic, electrodes held at 0 V
*------------------------------------------------------------------------------
nc_low   cdp cdn csp csn cxp cxn res_low
vcdp     cdp 0   0
vcdn     cdn 0   0
vcsp     csp 0   0
vcsn     csn 0   0

*------------------------------------------------------------------------------
* Hardening at q = 200, driven at f0 with 100 mV and with 1 mV
*------------------------------------------------------------------------------
* The charge starts at its linear steady state, so only the small phase
* change from hardening has to settle.
nd_big   ddp ddn dsp dsn dxp dxn res_low
vddp     ddp 0   sin(0  0.05        {f0})
vddn     ddn 0   sin(0 -0.05        {f0})
vdsp     dsp 0   0
vdsn     dsn 0   0

ne_small edp edn esp esn exp exn res_low
vedp     edp 0   sin(0  {0.05*small}  {f0})
vedn     edn 0   sin(0 {-0.05*small}  {f0})
vesp     esp 0   0
vesn     esn 0   0

*------------------------------------------------------------------------------
* Hardening at full q, free oscillation at the reference charge and 1/100
*------------------------------------------------------------------------------
nf_big   fdp fdn fsp fsn fxp fxn res_full
vfdp     fdp 0   0
vfdn     fdn 0   0
vfsp     fsp 0   0
vfsn     fsn 0   0

ng_small gdp gdn gsp gsn gxp gxn res_full
vgdp     gdp 0   0
vgdn     gdn 0   0
vgsp     gsp 0   0
vgsn     gsn 0   0

*------------------------------------------------------------------------------
* rm at the reference displacement with rnl of both signs, driven at f0
*------------------------------------------------------------------------------
* Each drive gives the reference displacement if rm has changed by rnl, and
* the charge starts at that steady state.
.param rnl_rise = 0.3
.param rnl_fall = -0.3
.csparam rnl_rise = {rnl_rise}
.csparam rnl_fall = {rnl_fall}
.model res_rise  lame_resonator q={qlow} rm={rmb} cf=0 rnl={rnl_rise}
.model res_fall  lame_resonator q={qlow} rm={rmb} cf=0 rnl={rnl_fall}

nh_rise  hdp hdn hsp hsn hxp hxn res_rise
vhdp     hdp 0   sin(0  {0.05*(1+rnl_rise)} {f0})
vhdn     hdn 0   sin(0 {-0.05*(1+rnl_rise)} {f0})
vhsp     hsp 0   0
vhsn     hsn 0   0

nk_fall  kdp kdn ksp ksn kxp kxn res_fall
vkdp     kdp 0   sin(0  {0.05*(1+rnl_fall)} {f0})
vkdn     kdn 0   sin(0 {-0.05*(1+rnl_fall)} {f0})
vksp     ksp 0   0
vksn     ksn 0   0

.ic v(cxp)={vc0}           v(cxn)={-vc0}
.ic v(hxp)={-vref_l}       v(hxn)={vref_l}
.ic v(kxp)={-vref_l}       v(kxn)={vref_l}
.ic v(dxp)={-vref_l}       v(dxn)={vref_l}
.ic v(exp)={-vref_l*small} v(exn)={vref_l*small}
.ic v(fxp)={vref_h}        v(fxn)={-vref_h}
.ic v(gxp)={vref_h*small}  v(gxn)={-vref_h*small}

.control
pre_osdi ../build/lame_resonator.osdi
set num_threads=1
set numdgt=7
let failed_checks = 0

* meas keeps a stale result when it fails, so every result starts at an
* impossible value and counts as a failure until it is overwritten.
* Frequencies are taken as offsets from the sweep start and time shifts as
* trig-targ pairs, because meas rounds its results to seven digits.

*------------------------------------------------------------------------------
* Branch at q = 200
*------------------------------------------------------------------------------
ac lin 2001 17.63e6 18.23e6
let y  = (i(vasp)-i(vasn))/2
let ym = mag(y)
let yp = ph(y)
let dfres = -1
let ymax  = -1
let bw    = -1
meas ac dfres trig at=17.63e6 targ yp val=0 cross=1
meas ac ymax max ym
let yn = ym/ymax*sqrt(2)
meas ac bw trig yn val=1 rise=1 targ yn val=1 fall=1
if dfres < 0 or ymax < 0 or bw < 0
  echo "ac_q200 = failed"
  let failed_checks = failed_checks + 1
else
  let f0_q200_hz  = 17.63e6 + dfres
  let rm_q200_ohm = 1/ymax
  let q_q200      = f0_q200_hz/bw
  print f0_q200_hz rm_q200_ohm q_q200
  if abs(f0_q200_hz/17.93e6-1) > 1e-6 or abs(rm_q200_ohm/8.8e3-1) > 0.01 or abs(q_q200/200-1) > 0.01
    echo "ac_q200_check = fail"
    let failed_checks = failed_checks + 1
  end
end

*------------------------------------------------------------------------------
* Branch at full q
*------------------------------------------------------------------------------
ac lin 2001 17929900 17930100
let y  = (i(vbsp)-i(vbsn))/2
let ym = mag(y)
let yp = ph(y)
let dfres = -1
let ymax  = -1
let bw    = -1
meas ac dfres trig at=17929900 targ yp val=0 cross=1
meas ac ymax max ym
let yn = ym/ymax*sqrt(2)
meas ac bw trig yn val=1 rise=1 targ yn val=1 fall=1
if dfres < 0 or ymax < 0 or bw < 0
  echo "ac_qfull = failed"
  let failed_checks = failed_checks + 1
else
  let f0_qfull_hz  = 17929900 + dfres
  let rm_qfull_ohm = 1/ymax
  let q_qfull      = f0_qfull_hz/bw
  print f0_qfull_hz rm_qfull_ohm q_qfull
  if abs(f0_qfull_hz/17.93e6-1) > 1e-8 or abs(rm_qfull_ohm/8.8e3-1) > 0.01 or abs(q_qfull/889539-1) > 0.01
    echo "ac_qfull_check = fail"
    let failed_checks = failed_checks + 1
  end
end

*------------------------------------------------------------------------------
* Transient, one shared time step for every pair
*------------------------------------------------------------------------------
tran 0.05n 27u 0 0.05n
let w0 = 2*pi*17.93e6

* current 0.1 us after .ic, envelope from current and charge
let i_half = i(vcsp)
let i_env  = sqrt(i_half^2 + (v(cxp)/(200*8.8e3))^2)
let i_start = -1
meas tran i_start find i_env at=0.1u
if i_start < 0
  echo "i_motional = failed"
  let failed_checks = failed_checks + 1
else
  let i_motional_0p1us_ua  = i_start*1e6
  let i_motional_error_pct = (i_start/0.1u-1)*100
  print i_motional_0p1us_ua i_motional_error_pct
  if abs(i_motional_error_pct) > 5
    echo "i_motional_check = fail"
    let failed_checks = failed_checks + 1
  end
end

* free ringing frequency against the damped branch's, which the fixed
* 0.05 ns step shortens by (w0 h)^2/12, 2.6 ppm
let ring = -1
meas tran ring trig i(vcsp) val=0 rise=5 targ i(vcsp) val=0 rise=25
if ring < 0
  echo "ring_frequency = failed"
  let failed_checks = failed_checks + 1
else
  let ring_error_ppm = (20/ring/(17.93e6*sqrt(1-1/(4*200^2)))-1)*1e6
  print ring_error_ppm
  if abs(ring_error_ppm) > 3
    echo "ring_check = fail"
    let failed_checks = failed_checks + 1
  end
end

* rm at the reference displacement, from the power into each branch
let p_rise = v(hdp)*i(vhsp)
let q_rise = i(vhsp)*i(vhsp)
let p_fall = v(kdp)*i(vksp)
let q_fall = i(vksp)*i(vksp)
let rise_p = 0
let rise_q = 0
let fall_p = 0
let fall_q = 0
meas tran rise_p integ p_rise from=16u to=26.0372u
meas tran rise_q integ q_rise from=16u to=26.0372u
meas tran fall_p integ p_fall from=16u to=26.0372u
meas tran fall_q integ q_fall from=16u to=26.0372u
if rise_q = 0 or fall_q = 0
  echo "rm_rnl = failed"
  let failed_checks = failed_checks + 1
else
  let rm_rise_ratio = 2*abs(rise_p)/rise_q/8.8e3
  let rm_fall_ratio = 2*abs(fall_p)/fall_q/8.8e3
  print rm_rise_ratio rm_fall_ratio
  if abs(rm_rise_ratio-(1+rnl_rise)) > 0.01 or abs(rm_fall_ratio-(1+rnl_fall)) > 0.01
    echo "rm_rnl_check = fail"
    let failed_checks = failed_checks + 1
  end
end

* decay time constant from the envelope, one period each
let env_a = -1
let env_b = -1
meas tran env_a avg i_env from=0.5u to=0.555772u
meas tran env_b avg i_env from=5u to=5.055772u
if env_a < 0 or env_b < 0
  echo "tau_decay = failed"
  let failed_checks = failed_checks + 1
else
  let tau_decay_us  = 4.5/ln(env_a/env_b)
  let tau_2q_w0_us  = 2*200/w0*1e6
  let tau_error_pct = (tau_decay_us/tau_2q_w0_us-1)*100
  print tau_decay_us tau_2q_w0_us tau_error_pct
  if abs(tau_error_pct) > 2
    echo "tau_check = fail"
    let failed_checks = failed_checks + 1
  end
end

* hardening at q = 200, phase of the current against the drive
let wt   = w0*time
let pd_c = i(vdsp)*cos(wt)
let pd_s = i(vdsp)*sin(wt)
let pe_c = i(vesp)*cos(wt)
let pe_s = i(vesp)*sin(wt)
let big_c   = -1
let big_s   = -1
let small_c = -1
let small_s = -1
meas tran big_c   integ pd_c from=16u to=26.0372u
meas tran big_s   integ pd_s from=16u to=26.0372u
meas tran small_c integ pe_c from=16u to=26.0372u
meas tran small_s integ pe_s from=16u to=26.0372u
if big_c = -1 or big_s = -1 or small_c = -1 or small_s = -1
  echo "shift_q200 = failed"
  let failed_checks = failed_checks + 1
else
  let shift_100mv_q200_hz  = (big_c/big_s - small_c/small_s)/(2*200)*17.93e6
  let shift_100mv_q200_ppm = shift_100mv_q200_hz/17.93
  print shift_100mv_q200_hz shift_100mv_q200_ppm
  if abs(shift_100mv_q200_ppm/0.56-1) > 0.1
    echo "shift_q200_check = fail"
    let failed_checks = failed_checks + 1
  end
end

* hardening at full q, lead of the large twin after 10 and 310 cycles
let lead_a = 1
let lead_b = 1
meas tran lead_a trig i(vgsp) val=0 rise=10  targ i(vfsp) val=0 rise=10
meas tran lead_b trig i(vgsp) val=0 rise=310 targ i(vfsp) val=0 rise=310
if lead_a > 0 or lead_b > 0
  echo "shift_qfull = failed"
  let failed_checks = failed_checks + 1
else
  let shift_100mv_qfull_hz  = (lead_a - lead_b)/300*17.93e6^2
  let shift_100mv_qfull_ppm = shift_100mv_qfull_hz/17.93
  print shift_100mv_qfull_hz shift_100mv_qfull_ppm
  if abs(shift_100mv_qfull_ppm/0.56-1) > 0.1
    echo "shift_qfull_check = fail"
    let failed_checks = failed_checks + 1
  end
end

print failed_checks
.endc

.end
