* phasetia noise bench
*==============================================================================
* noise.sp   Input-referred current noise of the chain at 17.93 MHz
*==============================================================================

.param f0     = 17.93e6
.param cpad   = 4p
.param c0     = 30f

*------------------------------------------------------------------------------
* Supply and bias cell
*------------------------------------------------------------------------------
vsup     vdd      0        {vdd}
xbias    vdd 0 vdd en_int bias_ok vcm nb_rgc nb_vga nb_ssf nb_agc nb_clk  bias

* agc and clkbuf feeds returned to ground, so the reference carries every load
vagc     nb_agc   0        0
vclk     nb_clk   0        0

*------------------------------------------------------------------------------
* Input: differential current into the sense pads
*------------------------------------------------------------------------------
iin      sense_n  sense_p  dc 0 ac 1
cpad_sp  sense_p  0        {cpad}
cpad_sn  sense_n  0        {cpad}
c0_sp    sense_p  0        {c0}
c0_sn    sense_n  0        {c0}

*------------------------------------------------------------------------------
* Chain, vga outputs crossed
*------------------------------------------------------------------------------
xrgc     vdd 0 sense_p sense_n rgc_p rgc_n nb_rgc gbp gbp gbn gbn  rgc
xvga     vdd 0 rgc_p rgc_n vga_n vga_p vctrl vcm nb_vga cm cm     vga
xssf     vdd 0 vga_p vga_n drive_p drive_n nb_ssf xp xp xn xn    ssf

* wire-load estimates
cw_rgc_p rgc_p    0        15f
cw_rgc_n rgc_n    0        15f
cw_vga_p vga_p    0        10f
cw_vga_n vga_n    0        10f

* resonator-like load
cpad_dp  drive_p  0        {cpad}
cpad_dn  drive_n  0        {cpad}
c0_dp    drive_p  0        {c0}
c0_dn    drive_n  0        {c0}

* gain control driven through a resistor
vset     set      0        {vdd}
rctrl    set      vctrl    10k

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
