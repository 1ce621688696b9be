* phasetia ac bench
*==============================================================================
* ac.sp   Chain transimpedance and phase at 17.93 MHz
*==============================================================================
* The bias cell is not yet in this chain, so ideal 10 uA feeds and a vdd/2
* divider stand in for it here.

.param f0   = 17.93e6
.param cpad = 4p
.param c0   = 30f

*------------------------------------------------------------------------------
* Supplies and bias feeds
*------------------------------------------------------------------------------
vsup     vdd      0        {vdd}
rcm_top  vdd      vcm      100k
rcm_bot  vcm      0        100k
ib_rgc   vdd      nb_rgc   10u
ib_vga   vdd      nb_vga   10u
ib_ssf   vdd      nb_ssf   10u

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
xrgc     vdd 0 sense_p sense_n rgc_p rgc_n nb_rgc              rgc
xvga     vdd 0 rgc_p rgc_n vga_n vga_p vctrl vcm nb_vga         vga
xssf     vdd 0 vga_p vga_n drive_p drive_n nb_ssf              ssf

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
* Sweep of vctrl from 0 to vdd in 72 steps
*------------------------------------------------------------------------------
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72
  let control = $supply * $step / 72
  alter vset dc = $&control
  ac lin 1 17.93e6 17.93e6
  let control = $supply * $step / 72
  let zt = db(v(drive_p) - v(drive_n))
  let phase = 180 / pi * cph(v(drive_p) - v(drive_n))
  echo "sweep $&control $&zt $&phase"
  destroy
end
.endc
.end
