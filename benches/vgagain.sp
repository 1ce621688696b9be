* phasetia vga gain bench
*==============================================================================
* vgagain.sp   Gain and phase of the vga at 17.93 MHz, maximum control
*==============================================================================

.param f0      = 17.93e6
.param ib_room = 9.92e-6

*------------------------------------------------------------------------------
* Supply, bias and control
*------------------------------------------------------------------------------
* The ib_vga output of the bias cell, measured on its schematic into the vga,
* is 9.92 uA at tt and 27 C, 8.33 uA at ss_cold and 12.30 uA at ff_hot, with
* at least 15 MOhm of output resistance. It rises with temperature, being a
* constant-gm reference, and the source follows it within 1% at 105 C and
* within 3% (above it) at -40 C. Each corner gives its ib_room. The bias cell
* holds vcm at 0.4974 of vdd within 1 mV in every case.
vsup     vdd      0        {vdd}
bib      vdd      ib_vga   i = {ib_room} * (1 + 2.05e-3 * (temper - 27))
rb       vdd      ib_vga   15meg
vref     vcm      0        {0.4974 * vdd}
vctl     set      0        {vdd}
rctrl    set      vctrl    10k

*------------------------------------------------------------------------------
* Source: rgc outputs
*------------------------------------------------------------------------------
* Measured on the rgc at 17.93 MHz with 4 pF per sense pad: 4.1 to 5.8 kOhm
* per side over the corners and -40 to 105 C. The largest is used. The DC
* level is the rgc's at tt, which C1 and C2 block.
vin_p    src_p    0        dc 1.3 ac 0.5
vin_n    src_n    0        dc 1.3 ac -0.5
rs_p     src_p    in_p     5.8k
rs_n     src_n    in_n     5.8k

*------------------------------------------------------------------------------
* vga with its common-mode loop closed
*------------------------------------------------------------------------------
xdut     vdd 0 in_p in_n out_p out_n vctrl vcm ib_vga cm cm  vga

*------------------------------------------------------------------------------
* Load: ssf input
*------------------------------------------------------------------------------
* Measured on the ssf schematic at 17.93 MHz, driving 4 pF per drive pin and
* the agc and clkbuf inputs: 19 to 31 fF and 7.6 to 10.6 uS per side over
* the corners and -40 to 105 C. The largest of each is used. The conductance
* is kept off DC, where the ssf input is a gate.
cl_p     out_p    0        31f
cl_n     out_n    0        31f
rl_p     out_p    gl_p     94k
rl_n     out_n    gl_n     94k
cb_p     gl_p     0        1u
cb_n     gl_n     0        1u

.control
set num_threads=1

* gain of the chain's sign, the vga outputs being crossed at the top level
ac lin 1 17.93e6 17.93e6
let gain = (v(out_n) - v(out_p)) / (v(in_p) - v(in_n))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
echo "gain_db = $&gain_db"
echo "phase_deg = $&phase_deg"
.endc
.end
