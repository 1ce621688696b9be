* phasetia rgc noise bench
*==============================================================================
* rgcnoise.sp   Input-referred current noise of the rgc at 17.93 MHz
*==============================================================================

.param f0    = 17.93e6
.param cpad  = 4p
.param c0    = 30f
.param ibias = 10u

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------
* The ib_rgc output of the bias cell, measured on its schematic into the rgc,
* gives 7.0 to 14.2 uA over the corners and -40 to 105 C, with at least
* 10 MOhm of output resistance. The row sweeps ibias over that range.
vsup     vdd      0        {vdd}
ib       vdd      ib_rgc   dc {ibias}
rb       vdd      ib_rgc   10meg

*------------------------------------------------------------------------------
* Input: differential current into the sense pads
*------------------------------------------------------------------------------
iin      sense_n  sense_p  dc 0 ac 1
cpad_sp  sense_p  0        {cpad}
cpad_sn  sense_n  0        {cpad}
c0_sp    sense_p  0        {c0}
c0_sn    sense_n  0        {c0}

*------------------------------------------------------------------------------
* rgc with its booster loops closed
*------------------------------------------------------------------------------
xdut     vdd 0 sense_p sense_n rgc_p rgc_n ib_rgc gbp gbp gbn gbn  rgc

*------------------------------------------------------------------------------
* Load: vga input at maximum gain
*------------------------------------------------------------------------------
* Measured on the vga schematic at 17.93 MHz, driving the ssf and 4 pF per
* drive pin: 103 to 112 fF and 2.9 to 3.6 uS per side over the corners and
* -40 to 105 C. The largest of each is used. The conductance is the vga's
* gate bias resistor behind its coupling capacitor, so it is kept off DC.
cl_p     rgc_p    0        112f
cl_n     rgc_n    0        112f
rl_p     rgc_p    gl_p     280k
rl_n     rgc_n    gl_n     280k
cb_p     gl_p     0        1u
cb_n     gl_n     0        1u

.control
set num_threads=1

* transimpedance and phase of the rgc output
ac lin 1 17.93e6 17.93e6
let zt_db = db(v(rgc_p) - v(rgc_n))
let zt_phase_deg = 180 / pi * cph(v(rgc_p) - v(rgc_n))
echo "zt_db = $&zt_db"
echo "zt_phase_deg = $&zt_phase_deg"

* noise referred to the input current
noise v(rgc_p, rgc_n) iin lin 1 17.93e6 17.93e6
let in_pa = mag(inoise_spectrum) * 1e12
echo "in_pa = $&in_pa"
.endc
.end
