* phasetia agcstep bench
*==============================================================================
* agcstep.sp   Gain-control loop gain by tones injected in series with vctrl
*==============================================================================

.param rm     = 8800
.param q      = 200
.param vset   = 0.3
.param cpad   = 4p
* start near the regulated motional current, so the loop settles early
.param i0     = {0.8*vset/rm}
.param tinj   = 16u
.param twin   = 20u
.param tstop  = {tinj + 3u + twin}
.param atone  = 1m
.csparam tstop = {tstop}
.csparam tfrom = {tstop - twin}

* Tones on odd multiples of 50 kHz, so the window holds whole periods of
* each and no sum or difference of two tones (the detector's second-order
* products) lands on a third. The crossover falls near 100 kHz on the
* 8.8 kOhm branch at ss_cold.
.param f1 = 50k   f2 = 150k  f3 = 250k   f4 = 450k
.param f5 = 750k  f6 = 1.05meg f7 = 1.55meg f8 = 2.15meg
.csparam f1 = {f1} f2 = {f2} f3 = {f3} f4 = {f4}
.csparam f5 = {f5} f6 = {f6} f7 = {f7} f8 = {f8}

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
* phasetia core with the gain-control loop opened at vctrl
*------------------------------------------------------------------------------
xdut     vdd 0 en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl_i gbp gbp gbn gbn cm cm xp xp xn xn vfb vfb
+        phasetia_core

* injection, vga side = agc side + tones
vt1      vctrl_i  t1       sin(0 {atone} {f1} {tinj})
vt2      t1       t2       sin(0 {atone} {f2} {tinj})
vt3      t2       t3       sin(0 {atone} {f3} {tinj})
vt4      t3       t4       sin(0 {atone} {f4} {tinj})
vt5      t4       t5       sin(0 {atone} {f5} {tinj})
vt6      t5       t6       sin(0 {atone} {f6} {tinj})
vt7      t6       t7       sin(0 {atone} {f7} {tinj})
vt8      t7       vctrl    sin(0 {atone} {f8} {tinj})

.model   lame     lame_resonator q={q} rm={rm}
nres     drive_p drive_n sense_p sense_n mot_p mot_n lame

* bond pads and package
cpad_dp  drive_p  0        {cpad}
cpad_dn  drive_n  0        {cpad}
cpad_sp  sense_p  0        {cpad}
cpad_sn  sense_n  0        {cpad}

* PLL input
cclk     clk      0        100f

* Differential mode of the motional branch. The supply starts at zero, so the
* electrodes' bias leaves no charge on the branch at the first time point.
.ic v(mot_p)={i0*q*rm} v(mot_n)={-i0*q*rm}

.include $ROOT/spice/phasetia.spice

*------------------------------------------------------------------------------
* Run and waveforms
*------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.5n $&tstop 0 0.5n
let returned = v(vctrl)
let injected = v(vctrl_i)
let vd       = v(drive_p) - v(drive_n)
set wr_singlescale
set wr_vecnames
wrdata agcstep.dat returned injected vd
echo "tones $&f1 $&f2 $&f3 $&f4 $&f5 $&f6 $&f7 $&f8"
echo "window $&tfrom $&tstop"
.endc
.end
