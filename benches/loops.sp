* phasetia loops bench
*==============================================================================
* loops.sp   Margins of the local and common-mode loops by double injection
*==============================================================================

.param q      = 200
.param vset   = 0.3
.param cpad   = 4p
.param vgain  = 1.2

*------------------------------------------------------------------------------
* Supply, enable, amplitude reference and gain setting
*------------------------------------------------------------------------------
vsup     vdd      0        {vdd}
ven      en_src   0        {vdd}
ren      en_src   en       1k
vref     vamp_src 0        {vset}
rref     vamp_src vamp     10k
vgn      gain_src 0        {vgain}
rgn      gain_src vctrl_i  10k

*------------------------------------------------------------------------------
* phasetia core with a probe in every loop-break pair
*------------------------------------------------------------------------------
xdut     vdd 0 en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl_i gbp gbp_i gbn gbn_i cm cm_i xp xp_i xn xn_i vfb vfb_i
+        phasetia_core

* series probe from the driving node, shunt probe into the driven node
vp_cm    cm       cm_i     dc 0 ac 0
ip_cm    0        cm_i     dc 0 ac 0
vp_gbp   gbp      gbp_i    dc 0 ac 0
ip_gbp   0        gbp_i    dc 0 ac 0
vp_gbn   gbn      gbn_i    dc 0 ac 0
ip_gbn   0        gbn_i    dc 0 ac 0
vp_xp    xp       xp_i     dc 0 ac 0
ip_xp    0        xp_i     dc 0 ac 0
vp_xn    xn       xn_i     dc 0 ac 0
ip_xn    0        xn_i     dc 0 ac 0
vp_vfb   vfb      vfb_i    dc 0 ac 0
ip_vfb   0        vfb_i    dc 0 ac 0

* Motional branch opened: at 17.93 MHz the oscillator's own loop gain exceeds
* one and every local probe would see it. The electrodes and feedthrough stay.
.model   lame     lame_resonator q={q} rm=1e12
nres     drive_p drive_n sense_p sense_n mot_p mot_n lame

* bond pads and package
cpad_dp  drive_p  0        {cpad}
cpad_dn  drive_n  0        {cpad}
cpad_sp  sense_p  0        {cpad}
cpad_sn  sense_n  0        {cpad}

* PLL input
cclk     clk      0        100f

.include $ROOT/spice/phasetia.spice

*------------------------------------------------------------------------------
* Two ac runs a loop: voltage, then current injection
*------------------------------------------------------------------------------
* Tv = -v(drive)/v(driven), Ti = -i(vp)/(1 + i(vp)) and
* T = (Tv Ti - 1)/(Tv + Ti + 2).
.control
set num_threads=1
op
foreach loop cm gbp gbn xp xn vfb
  alter vp_{$loop} acmag = 1
  ac dec 40 100k 3g
  let driving = v({$loop})
  let driven  = v({$loop}_i)
  set first = $curplot
  alter vp_{$loop} acmag = 0
  alter ip_{$loop} acmag = 1
  ac dec 40 100k 3g
  alter ip_{$loop} acmag = 0
  let current = i(vp_{$loop})
  let tv = -{$first}.driving / {$first}.driven
  let ti = -current / (1 + current)
  let tl = (tv*ti - 1) / (tv + ti + 2)
  let tm = mag(tl)
  let tp = 180 / pi * cph(tl)
  let fc = -1
  meas ac fc when tm=1 fall=1
  if fc < 0
    echo "loops: $loop has no unity crossing"
  else
    let ph = -1e6
    meas ac ph find tp at=fc
    let pm_deg = 180 + ph
    let pm_deg = pm_deg - 360 * floor((pm_deg + 180) / 360)
    let fc_mhz = fc / 1e6
    echo "loop $loop"
    print fc_mhz pm_deg
  end
end
.endc
.end
