* phasetia osc bench
*==============================================================================
* osc.sp   Closed loop with the Q-200 resonator from an initial current
*==============================================================================

.param rm     = 8800
.param q      = 200
* From 3 uA, so that amp_ok is seen to rise only after the amplitude. The
* slowest case (ff_hot on 35 kOhm) settles within 26 us, and the mismatch
* samples stop at 20 us, where a tt sample on 35 kOhm was within 0.2% of
* its value at 26 us.
.param i0     = 3u
.param vset   = 0.3
.param cpad   = 4p
.param tstop  = {MC_MM_SWITCH > 0 ? 20u : 26u}
.param tkeep  = {tstop - 4u}
.csparam tstop = {tstop}
.csparam tkeep = {tkeep}

*------------------------------------------------------------------------------
* Supply, en tied to the supply, amplitude reference
*------------------------------------------------------------------------------
* The supply rises in 100 ns, because the whole circuit's operating point at
* full supply does not always converge in ngspice.
vsup     vdd      0        pwl(0 0 100n {vdd})
ren      vdd      en       1k
vref     vamp_src 0        {vset}
rref     vamp_src vamp     10k

*------------------------------------------------------------------------------
* phasetia and its resonator
*------------------------------------------------------------------------------
* The analog core alone, every loop closed. The ready logic acts on neither
* the amplitude nor clk, and the co-simulation would take four times as
* long; the enpulse bench runs the whole IP with the logic at every corner.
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

* First rise of amp_ok, and the first drive crest at 73.6% of vset, the lowest
* amplitude at which amp_ok may rise (80% of a regulated amplitude 8% below
* vset). Each flag charges once and stops its timer, 1 V for each microsecond.
bokflag  0        okflag   i = {10m} * u(v(xdut.amp_ok) - {vdd/2}) * u(1 - v(okflag))
cokflag  okflag   0        1p
bokclock 0        okclock  i = {1u} * u(0.5 - v(okflag))
cokclock okclock  0        1p
bamflag  0        amflag   i = {10m} * u(abs(v(drive_p) - v(drive_n)) - {0.736*vset}) * u(1 - v(amflag))
camflag  amflag   0        1p
bamclock 0        amclock  i = {1u} * u(0.5 - v(amflag))
camclock amclock  0        1p

* Differential mode of the motional branch. The supply starts at zero, so the
* electrodes' bias leaves no charge on the branch at the first time point.
.ic v(mot_p)={i0*q*rm} v(mot_n)={-i0*q*rm}
.ic v(okflag)=0 v(okclock)=0 v(amflag)=0 v(amclock)=0

.include $ROOT/spice/phasetia.spice

*------------------------------------------------------------------------------
* Run and figures
*------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.5n $&tstop $&tkeep 0.5n
let vend = v(vdd)[length(v(vdd)) - 1]

* supply power over the last 2 us
let tfrom = tstop - 2u
let isup  = 1
meas tran isup avg i(vsup) from=$&tfrom to=$&tstop
if isup > 0
  echo "osc: supply current not measured"
else
  let p_mw = -isup * vend * 1e3
  print p_mw
end

* amp_ok first rise against the drive first reaching its threshold
let okflag_end = v(okflag)[length(v(okflag)) - 1]
let amflag_end = v(amflag)[length(v(amflag)) - 1]
if okflag_end > 0.5 and amflag_end > 0.5
  let t_amp_ok_us  = v(okclock)[length(v(okclock)) - 1]
  let t_amp_reached_us = v(amclock)[length(v(amclock)) - 1]
  let ok_after_us  = t_amp_ok_us - t_amp_reached_us
  print t_amp_ok_us t_amp_reached_us ok_after_us
else
  echo "osc: amp_ok or the drive never reached its threshold"
end

* waveforms for the figures script
let vd     = v(drive_p) - v(drive_n)
let vcm    = (v(drive_p) + v(drive_n)) / 2
let vclk   = v(clk)
let ok     = v(xdut.amp_ok)
let ctrl   = v(vctrl)
let vrgc   = v(xdut.xcore.rgc_p) - v(xdut.xcore.rgc_n)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata osc.dat vd vcm vclk ok ctrl vrgc supply

* largest spectral line above 30 MHz against the fundamental, and the
* largest that is no harmonic of the oscillation, each harmonic masked over
* +-1.5 MHz (the window's main lobe), with the frequency from 40 cycles
let t_first = 0
let t_last = 0
meas tran t_first when vd = 0 rise = 2
meas tran t_last when vd = 0 rise = 42
let f_fund = 0
if t_first > 0 and t_last > t_first
  let f_fund = 40 / (t_last - t_first)
end
set f_osc = "$&f_fund"
linearize vd
set specwindow = hanning
fft vd
let line = mag(vd)
let fund = 0
let spur = 0
meas sp fund max line from=10e6 to=26e6
meas sp spur max line from=30e6 to=1e9
if fund > 0 and spur > 0 and $f_osc > 0
  let hf_dbc = db(spur / fund)
  let keep = (frequency gt 30e6) * (frequency lt 1e9)
  let order = 2
  while order * $f_osc lt 1.01e9
    let keep = keep * (abs(frequency - order * $f_osc) gt 1.5e6)
    let order = order + 1
  end
  let hf_nh_dbc = db(vecmax(line * keep) / fund)
  print hf_dbc hf_nh_dbc
else
  echo "osc: no spectrum measured"
end
.endc
.end
