* phasetia top level
*==============================================================================
* phasetia.spice   Sustaining amplifier top level
*==============================================================================

.subckt phasetia vdd vss en vamp sense_p sense_n drive_p drive_n clk
xcore    vdd vss en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl gbp gbp gbn gbn cm cm xp xp xn xn vfb vfb
+        phasetia_core
.ends phasetia

*------------------------------------------------------------------------------
* Core with every loop-break pair brought out
*------------------------------------------------------------------------------
* The agcstep and loops benches open one pair at a time; the top level above
* ties each pair to one net.
.subckt phasetia_core vdd vss en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl_i gbp gbp_i gbn gbn_i cm cm_i xp xp_i xn xn_i vfb vfb_i

* bias, enable and common-mode reference
xbias    vdd vss en en_int bias_ok vcm ib_rgc ib_vga ib_ssf ib_agc ib_clk
+        bias

* signal path, vga outputs crossed so the loop is non-inverting
xrgc     vdd vss sense_p sense_n rgc_p rgc_n ib_rgc gbp gbp_i gbn gbn_i
+        rgc
xvga     vdd vss rgc_p rgc_n vga_n vga_p vctrl_i vcm ib_vga cm cm_i
+        vga
xssf     vdd vss vga_p vga_n drive_p drive_n ib_ssf xp xp_i xn xn_i
+        ssf

* gain control and clock
xagc     vdd vss drive_p drive_n vamp en_int vctrl amp_ok ib_agc vfb vfb_i
+        agc
xclk     vdd vss drive_p drive_n en_int clk ib_clk
+        clkbuf

* wire-load estimates, removed net by net once a block is extracted (the
* sense nets end in the extracted rgc; rgc_p and rgc_n keep the vga's share)
cw_rgc_p   rgc_p    vss  15f
cw_rgc_n   rgc_n    vss  15f
cw_vga_p   vga_p    vss  10f
cw_vga_n   vga_n    vss  10f
cw_vctrl   vctrl_i  vss  10f
cw_drv_p   drive_p  vss  20f
cw_drv_n   drive_n  vss  20f
cw_clk     clk      vss   5f
.ends phasetia_core
