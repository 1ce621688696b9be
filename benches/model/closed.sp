* phasetia model bench: closed loop
*==============================================================================
* closed.sp   Closed loop with the Q-200 resonator, amplitude at the end
*==============================================================================
* Included by scripts/modelbench.tcl after the corner's header and cells,
* with the parameter rm set there.

.param q      = 200
.param i0     = 3u
.param vset   = 0.3
.param cpad   = 4p
.param tstop  = 20u
.csparam tstop = {tstop}
.csparam tkeep = {tstop - 5u}

* Supply ramp, en tied to the supply, amplitude reference
vsup     vdd      0        pwl(0 0 100n {vdd})
ren      vdd      en       1k
vref     vamp_src 0        {vset}
rref     vamp_src vamp     10k

* The analog core alone, every loop closed. The ready logic does not act on
* the amplitude, and its bridges would double the run time.
xdut     vdd 0 en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl gbp gbp gbn gbn cm cm xp xp xn xn vfb vfb
+        phasetia_core
.model   lame     lame_resonator q={q} rm={rm}
nres     drive_p drive_n sense_p sense_n mot_p mot_n lame
cpad_dp  drive_p  0        {cpad}
cpad_dn  drive_n  0        {cpad}
cpad_sp  sense_p  0        {cpad}
cpad_sn  sense_n  0        {cpad}
cclk     clk      0        100f
.ic v(mot_p)={i0*q*rm} v(mot_n)={-i0*q*rm}

* Step control for the frequency window: a 3.3 GHz tone on an isolated RC
* keeps every time step of the last 0.7 us under 0.05 ns, where the
* trapezoidal rule shortens the period by under 3 ppm (resonator bench).
* Elsewhere steps of 0.5 ns shorten it by about 264 ppm.
vstep    step_src  0         sin(0 1 3.3g {tstop - 0.7u})
rstep    step_src  step_rc   1k
cstep    step_rc   0         1p
.csparam tfine = {tstop - 0.6u}

.control
set num_threads=1
save v(drive_p) v(drive_n)
tran 0.5n $&tstop $&tkeep 0.5n
let vd = v(drive_p) - v(drive_n)
let tfrom = tstop - 1u
meas tran top    max vd from = $&tfrom to = $&tstop
meas tran bottom min vd from = $&tfrom to = $&tstop
let vpk = (top - bottom) / 2
echo "closed_vpk $&vpk"
let tfrom = tstop - 5u
let tto   = tstop - 4u
meas tran top_early    max vd from = $&tfrom to = $&tto
meas tran bottom_early min vd from = $&tfrom to = $&tto
let vpk_early = (top_early - bottom_early) / 2
echo "closed_vpk_early $&vpk_early"
echo "window $&tfine $&tstop"
set wr_singlescale
set wr_vecnames
wrdata closed.dat vd
.endc
