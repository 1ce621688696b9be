* phasetia startup bench
*==============================================================================
* startup.sp   Supply ramp to regulated amplitude, en tied to vdd
*==============================================================================

.param rm     = 8800
.param q      = 200
.param i0     = 0.1u
.param vset   = 0.3
.param cpad   = 4p
.param tramp  = 1u
* The slowest case, ff_hot on the 35 kOhm branch, settles by about 13.3 us
.param tstop  = 20u
.csparam tstop = {tstop}

*------------------------------------------------------------------------------
* Supply ramp, en tied to the supply, amplitude reference
*------------------------------------------------------------------------------
vsup     vdd      0        pwl(0 0 {tramp} {vdd})
ren      vdd      en       1k
vref     vamp_src 0        {vset}
rref     vamp_src vamp     10k

*------------------------------------------------------------------------------
* phasetia and its resonator
*------------------------------------------------------------------------------
* The analog core alone, every loop closed. The ready logic does not act on
* the start-up, and its clock bridge would double the run time.
xdut     vdd 0 en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl gbp gbp gbn gbn cm cm xp xp xn xn vfb vfb
+        phasetia_core

.model   lame     lame_resonator q={q} rm={rm}
nres     drive_p drive_n sense_p sense_n mot_p mot_n lame

* bond pads and package
cpad_dp  drive_p  0        {cpad}
cpad_dn  drive_n  0        {cpad}
cpad_sp  sense_p  0        {cpad}
cpad_sn  sense_n  0        {cpad}

* PLL input
cclk     clk      0        100f

* differential mode of the motional branch
.ic v(mot_p)={i0*q*rm} v(mot_n)={-i0*q*rm}

.include $ROOT/spice/phasetia.spice

*------------------------------------------------------------------------------
* Run and waveforms
*------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.5n $&tstop 0 0.5n
let vd     = v(drive_p) - v(drive_n)
let vcm    = (v(drive_p) + v(drive_n)) / 2
let vclk   = v(clk)
let ok     = v(xdut.amp_ok)
let ctrl   = v(vctrl)
let vrgc   = v(xdut.xcore.rgc_p) - v(xdut.xcore.rgc_n)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vd vcm vclk ok ctrl vrgc supply
.endc
.end
