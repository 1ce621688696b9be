* phasetia model bench: chain
*==============================================================================
* chain.sp   Gain, phase, port resistances and noise of the chain
*==============================================================================
* Included by scripts/modelbench.tcl after the corner's header and cells,
* with the parameter rm_load (the branch's motional resistance) set there.

.param f0   = 17.93e6
.param cpad = 4p
.param c0   = 30f
.param cf   = 10f
.csparam rm_load = {rm_load}

*------------------------------------------------------------------------------
* Supply, enable and amplitude reference
*------------------------------------------------------------------------------
vsup     vdd      0        {vdd}
ven      en_src   0        {vdd}
ren      en_src   en       1k
vref     vamp_src 0        0.3
rref     vamp_src vamp     10k

*------------------------------------------------------------------------------
* Input currents, output test current, resonator-like loads
*------------------------------------------------------------------------------
iin      sense_n  sense_p  dc 0 ac 1
iout     drive_n  drive_p  dc 0 ac 0
* in place of the motional branch, for the loop impedance
imot_p   drive_p  sense_p  dc 0 ac 0
imot_n   sense_n  drive_n  dc 0 ac 0
itran    sense_n  sense_p  dc 0 sin(0 0 17.93e6)
* input growing in time from 300 ns on, v(grow) amperes per second
vgrow    grow     0        0
bgrow    sense_n  sense_p  i = v(grow) * max(time - 300n, 0) * sin(2 * pi * 17.93e6 * time)
rload    drive_p  drive_n  1e12
cpad_sp  sense_p  0        {cpad}
cpad_sn  sense_n  0        {cpad}
c0_sp    sense_p  0        {c0}
c0_sn    sense_n  0        {c0}
cpad_dp  drive_p  0        {cpad}
cpad_dn  drive_n  0        {cpad}
c0_dp    drive_p  0        {c0}
c0_dn    drive_n  0        {c0}
cf_p     drive_p  sense_p  {cf}
cf_n     drive_n  sense_n  {cf}
cclk     clk      0        100f

*------------------------------------------------------------------------------
* Core with the gain-control loop opened at vctrl, driven through a resistor
*------------------------------------------------------------------------------
xdut     vdd 0 en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl_i gbp gbp gbn gbn cm cm xp xp xn xn vfb vfb
+        phasetia_core
vctl     set      0        {vdd}
rctrl    set      vctrl_i  10k

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
echo "param vdd $supply"
echo "param idd $&i(vsup)"
let drive_cm = (v(drive_p) + v(drive_n)) / 2
echo "drive_cm $&drive_cm"
destroy

* Against vctrl, with a current in place of the motional branch: the loop
* impedance that the branch sees (Re sets growth, Im the frequency) and the
* drive voltage per unit of motional current. The operating point is where
* Re of the loop impedance rises through the branch's rm.
alter iin ac = 0
alter imot_p ac = 1
alter imot_n ac = 1
set found = 0
set previous = 0
set re_previous = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  let setting = $supply * $step / 36
  alter vctl dc = $&setting
  ac lin 1 17.93e6 17.93e6
  let setting = $supply * $step / 36
  let drive = v(drive_p) - v(drive_n)
  let loop = drive - v(sense_p) + v(sense_n)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  let drive_db = real(db(drive))
  let drive_deg = real(180 / pi * cph(drive))
  echo "loop $&setting $&loop_re $&loop_im"
  echo "drive $&setting $&drive_db $&drive_deg"
  let rising = ($step gt 0) and ($found eq 0) and ($re_previous lt rm_load) and (loop_re ge rm_load)
  if rising
    let control = $previous + (setting - $previous) * (rm_load - $re_previous) / (loop_re - $re_previous)
    set control = "$&control"
    set found = 1
  end
  set previous = "$&setting"
  set re_previous = "$&loop_re"
  destroy
end
alter iin ac = 1
alter imot_p ac = 0
alter imot_n ac = 0

* port resistances at the operating point, then noise there
if $found = 1
  alter vctl dc = $control
  ac lin 1 17.93e6 17.93e6
  let rin = real(v(sense_p) - v(sense_n))
  echo "param rin $&rin"
  destroy
  alter iin ac = 0
  alter iout ac = 1
  ac lin 1 17.93e6 17.93e6
  let rout = real(v(drive_p) - v(drive_n))
  echo "param rout $&rout"
  destroy
  alter iin ac = 1
  alter iout ac = 0
  noise v(drive_p, drive_n) iin lin 1 17.93e6 17.93e6
  let in_op = mag(inoise_spectrum)
  echo "param in_op $&in_op"
  echo "vctrl_op $control"
  destroy

  * largest drive amplitude at full gain, 200 uA into the input and the
  * motional resistance across the drive
  alter vctl dc = $supply
  alter rload = $&rm_load
  alter @itran[sin] = [ 0 200u 17.93e6 ]
  tran 0.5n 2u 1u
  let vd = v(drive_p) - v(drive_n)
  meas tran top    max vd from = 1.5u to = 2u
  meas tran bottom min vd from = 1.5u to = 2u
  let a_max = (top - bottom) / 2
  echo "param a_max $&a_max"
  destroy

  * Clock threshold: the input current grows 1 uA per us at full gain from
  * 300 ns on, when clk has settled from the operating point, and the drive
  * amplitude is read over the cycle before clk first toggles.
  alter @itran[sin] = [ 0 0 17.93e6 ]
  alter vgrow dc = 1
  tran 0.5n 3.3u
  let half = $supply / 2
  let t_clk = -1
  meas tran t_clk when v(clk) = $&half cross=1 from=300n
  if t_clk > 320n
    let vd = v(drive_p) - v(drive_n)
    let t_before = t_clk - 1 / 17.93e6
    meas tran top max vd from = $&t_before to = $&t_clk
    meas tran bottom min vd from = $&t_before to = $&t_clk
    let a_clk = (top - bottom) / 2
    echo "param a_clk $&a_clk"
  else
    echo "error: clk toggles before the drive has grown, or never toggles"
  end
else
  echo "error: the loop impedance never reaches the branch's rm"
end
.endc
