* phasetia supply bench
*==============================================================================
* supply.sp   Clock phase and amplitude against supply ripple
*==============================================================================

.param rm     = 8800
.param q      = 200
.param vset   = 0.3
.param cpad   = 4p
* start near the regulated motional current, so the loop settles early
.param i0     = {0.9*vset/rm}
.param aripple = 10m
.param fslow  = 100k
.param ffast  = 1meg
.param twin   = 10u
.param tstop  = 24u
.csparam tstop   = {tstop}
* the window ends before the run, so edges and cycles lie beyond both ends
.csparam tfrom   = {tstop - twin - 0.5u}
.csparam tto     = {tstop - 0.5u}
.csparam aripple = {aripple}
.csparam fslow   = {fslow}
.csparam ffast   = {ffast}

*------------------------------------------------------------------------------
* Supply with both ripple tones, en tied to the supply, amplitude reference
*------------------------------------------------------------------------------
* The two tones run together from the start. Each is read over the last
* window, which holds whole periods of both, so neither leaks into the other.
vsup     vdc      0        pwl(0 0 100n {vdd})
vslow    vdc      vmid     sin(0 {aripple} {fslow})
vfast    vmid     vdd      sin(0 {aripple} {ffast})
ren      vdd      en       1k
vref     vamp_src 0        {vset}
rref     vamp_src vamp     10k

*------------------------------------------------------------------------------
* phasetia and its resonator
*------------------------------------------------------------------------------
* The analog core alone: the ready logic acts on neither clk nor the drive.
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

.ic v(mot_p)={i0*q*rm} v(mot_n)={-i0*q*rm}

.include $ROOT/spice/phasetia.spice

*------------------------------------------------------------------------------
* Run and waveforms
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(drive_p) v(drive_n) v(clk) v(vdd) v(vctrl)
tran 0.5n $&tstop 0 0.5n
let vd     = v(drive_p) - v(drive_n)
let vclk   = v(clk)
let ctrl   = v(vctrl)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata supply.dat vd vclk ctrl supply
echo "ripple $&aripple $&fslow $&ffast"
echo "window $&tfrom $&tto"
.endc
.end
