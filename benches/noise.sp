* phasetia noise bench
*==============================================================================
* noise.sp   Input-referred current noise of the chain at 17.93 MHz
*==============================================================================

.param f0     = 17.93e6
.param cpad   = 4p
.param c0     = 30f

*------------------------------------------------------------------------------
* Supply, enable and amplitude reference
*------------------------------------------------------------------------------
vsup     vdd      0        {vdd}
ven      en_src   0        {vdd}
ren      en_src   en       1k
vref     vamp_src 0        0.3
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
vset     set      0        {vdd}
rctrl    set      vctrl_i  10k

.include $ROOT/spice/phasetia.spice

*------------------------------------------------------------------------------
* Operating gain, then noise at both gains
*------------------------------------------------------------------------------
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set found = 0
set previous = 0
set zt_previous = 0
set control = 0
destroy

* vctrl sweep up to the first rise through the operating point
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  let setting = $supply * $step / 36
  alter vset dc = $&setting
  ac lin 1 17.93e6 17.93e6
  let setting = $supply * $step / 36
  let zt = db(v(drive_p) - v(drive_n))
  let rising = ($step gt 0) and ($found eq 0) and ($zt_previous lt 91.0) and (zt ge 91.0)
  if rising
    let control = $previous + (setting - $previous) * (91.0 - $zt_previous) / (zt - $zt_previous)
    set control = "$&control"
    set found = 1
    set low = $previous
    set zt_low = $zt_previous
    set high = "$&setting"
    let zt_high = real(zt)
    set zt_high = "$&zt_high"
  end
  set previous = "$&setting"
  let zt = real(zt)
  set zt_previous = "$&zt"
  destroy
end

* maximum gain
alter vset dc = $supply
noise v(drive_p, drive_n) iin lin 1 17.93e6 17.93e6
let in_pa = mag(inoise_spectrum) * 1e12
echo "in_pa = $&in_pa"
destroy all

* operating point, 35 kOhm branch, refined by regula falsi
if $found = 1
  foreach pass 1 2 3
    alter vset dc = $control
    ac lin 1 17.93e6 17.93e6
    let zt = real(db(v(drive_p) - v(drive_n)))
    let upper = zt ge 91.0
    if upper
      set high = $control
      set zt_high = "$&zt"
    else
      set low = $control
      set zt_low = "$&zt"
    end
    let control = $low + ($high - $low) * (91.0 - $zt_low) / ($zt_high - $zt_low)
    set control = "$&control"
    destroy
  end
  alter vset dc = $control
  ac lin 1 17.93e6 17.93e6
  let zt_check = db(v(drive_p) - v(drive_n))
  echo "vctrl_op_v = $control"
  echo "zt_op_db = $&zt_check"
  destroy
  noise v(drive_p, drive_n) iin lin 1 17.93e6 17.93e6
  let in_op_pa = mag(inoise_spectrum) * 1e12
  echo "in_op_pa = $&in_op_pa"
else
  echo "error: chain transimpedance never rises through 91.0 dBOhm over the vctrl sweep"
end
.endc
.end
