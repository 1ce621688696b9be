* phasetia ssf input impedance
*==============================================================================
* ssfzin.sp   Real part of the ssf differential input impedance
*==============================================================================

.param cpad = 4p
.param c0   = 30f
.param cin  = 50f

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
vsup     vdd      0        {vdd}
xbias    vdd 0 vdd en_int bias_ok vcm nb_rgc nb_vga nb_ssf nb_agc nb_clk  bias
rl_rgc   nb_rgc   0        20k
rl_vga   nb_vga   0        20k
rl_agc   nb_agc   0        20k
rl_clk   nb_clk   0        20k

*------------------------------------------------------------------------------
* Differential test current, inputs held at vcm for DC only
*------------------------------------------------------------------------------
rdc_p    vcm      in_p     100meg
rdc_n    vcm      in_n     100meg
iin      in_n     in_p     dc 0 ac 1

*------------------------------------------------------------------------------
* Follower with the resonator pins and the agc and clkbuf inputs as load
*------------------------------------------------------------------------------
xssf     vdd 0 in_p in_n drive_p drive_n nb_ssf xp xp xn xn    ssf
cpad_dp  drive_p  0        {cpad}
cpad_dn  drive_n  0        {cpad}
c0_dp    drive_p  0        {c0}
c0_dn    drive_n  0        {c0}
cin_dp   drive_p  0        {cin}
cin_dn   drive_n  0        {cin}

.control
set num_threads=1
ac dec 100 1e6 3e8

* smallest real part over the band
let re_kohm = real(v(in_p) - v(in_n)) / 1e3
let re_min = vecmin(re_kohm)
echo "re_min_kohm = $&re_min"
.endc
.end
