* phasetia ac bench
*==============================================================================
* ac.sp   Chain transimpedance and phase at 17.93 MHz
*==============================================================================

.param f0   = 17.93e6
.param cpad = 4p
.param c0   = 30f
.param vset = 0.3

*------------------------------------------------------------------------------
* Supply, enable and amplitude reference
*------------------------------------------------------------------------------
vsup     vdd      0        {vdd}
ven      en_src   0        {vdd}
ren      en_src   en       1k
vref     vamp_src 0        {vset}
rref     vamp_src vamp     10k

*------------------------------------------------------------------------------
* Input: differential current into the sense pads
*------------------------------------------------------------------------------
iin      sense_n  sense_p  dc 0 ac 1
cpad_sp  sense_p  0        {cpad}
cpad_sn  sense_n  0        {cpad}
c0_sp    sense_p  0        {c0}
c0_sn    sense_n  0        {c0}

*------------------------------------------------------------------------------
* phasetia core, gain-control loop opened at vctrl
*------------------------------------------------------------------------------
xdut     vdd 0 en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl_i gbp gbp gbn gbn cm cm xp xp xn xn vfb vfb
+        phasetia_core

* resonator-like load, electrodes and pads without the motional branch
cpad_dp  drive_p  0        {cpad}
cpad_dn  drive_n  0        {cpad}
c0_dp    drive_p  0        {c0}
c0_dn    drive_n  0        {c0}
cclk     clk      0        100f

* gain control driven through a resistor
vctl     set      0        {vdd}
rctrl    set      vctrl_i  10k

.include $ROOT/spice/phasetia.spice

*------------------------------------------------------------------------------
* Sweep of vctrl from 0 to vdd in 72 steps
*------------------------------------------------------------------------------
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72
  let control = $supply * $step / 72
  alter vctl dc = $&control
  ac lin 1 17.93e6 17.93e6
  let control = $supply * $step / 72
  let zt = db(v(drive_p) - v(drive_n))
  let phase = 180 / pi * cph(v(drive_p) - v(drive_n))
  echo "sweep $&control $&zt $&phase"
  destroy
end
.endc
.end
