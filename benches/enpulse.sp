* phasetia enpulse bench
*==============================================================================
* enpulse.sp   Power-down and restart through en while oscillating
*==============================================================================

.param rm     = 8800
.param q      = 200
.param vset   = 0.3
.param cpad   = 4p
* start near the regulated motional current, so the loop settles early
.param i0     = {0.8*vset/rm}
* ready rises 256 cycles (14.3 us) after amp_ok, which may fall and rise
* again once on the way up, so en falls at 19 us
.param toff   = 19u
.param ton    = 21u
.param tstop  = 28u
.csparam toff  = {toff}
.csparam ton   = {ton}
.csparam tstop = {tstop}

*------------------------------------------------------------------------------
* Supply, enable pulse and amplitude reference
*------------------------------------------------------------------------------
* The supply rises in 100 ns, because the whole circuit's operating point at
* full supply does not always converge in ngspice.
vsup     vdd      0        pwl(0 0 100n {vdd})
ven      en_src   0        pwl(0 0 100n {vdd} {toff} {vdd} {toff+5n} 0 {ton} 0 {ton+5n} {vdd})
ren      en_src   en       1k
vref     vamp_src 0        {vset}
rref     vamp_src vamp     10k

*------------------------------------------------------------------------------
* phasetia and its resonator
*------------------------------------------------------------------------------
xdut     vdd 0 en vamp sense_p sense_n drive_p drive_n clk ready
+        phasetia

.model   lame     lame_resonator q={q} rm={rm}
nres     drive_p drive_n sense_p sense_n mot_p mot_n lame

* bond pads and package
cpad_dp  drive_p  0        {cpad}
cpad_dn  drive_n  0        {cpad}
cpad_sp  sense_p  0        {cpad}
cpad_sn  sense_n  0        {cpad}

* PLL input and the chip's logic
cclk     clk      0        100f
cready   ready    0        10f

* Differential mode of the motional branch. The supply starts at zero, so the
* electrodes' bias leaves no charge on the branch at the first time point.
.ic v(mot_p)={i0*q*rm} v(mot_n)={-i0*q*rm}

.include $ROOT/spice/phasetia.spice

*------------------------------------------------------------------------------
* Run and figures
*------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.5n $&tstop 0 0.5n
let vend = v(vdd)[length(v(vdd)) - 1]

* while en is low: amp_ok and clk low, vctrl parked
let tlate = ton - 0.5u
let okoff = -1
let clkoff = -1
let vctrl_off_v = -1
meas tran okoff max v(xdut.amp_ok) from=$&tlate to=$&ton
meas tran clkoff max v(clk) from=$&tlate to=$&ton
meas tran vctrl_off_v find v(xdut.vctrl) at=$&ton
if okoff < 0 or clkoff < 0 or vctrl_off_v < 0
  echo "enpulse: levels while en is low not measured"
else
  let okoff_frac  = okoff / vend
  let clkoff_frac = clkoff / vend
  print okoff_frac clkoff_frac vctrl_off_v
end

* ready while en is low, judged only after a rise before the pulse
let readyoff = -1
let readyon  = -1
meas tran readyoff max v(ready) from=$&tlate to=$&ton
meas tran readyon find v(ready) at=$&toff
if readyoff < 0 or readyon < 0
  echo "enpulse: ready while en is low not measured"
else
  let ready_on_frac = readyon / vend
  print ready_on_frac
  if readyon < 0.9 * vend
    echo "enpulse: ready had not risen when en fell"
  else
    let readyoff_frac = readyoff / vend
    let ready_frac    = v(ready)[length(v(ready)) - 1] / vend
    print readyoff_frac ready_frac
  end
end

* restart window for the figures script
echo "restart $&ton $&tstop"

let vd     = v(drive_p) - v(drive_n)
let vcm    = (v(drive_p) + v(drive_n)) / 2
let vclk   = v(clk)
let ok     = v(xdut.amp_ok)
let ctrl   = v(xdut.vctrl)
let vrgc   = v(xdut.xcore.rgc_p) - v(xdut.xcore.rgc_n)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata enpulse.dat vd vcm vclk ok ctrl vrgc supply
.endc
.end
