* phasetia top level
*==============================================================================
* phasetia.spice   Sustaining amplifier top level
*==============================================================================

.subckt phasetia vdd vss en vamp sense_p sense_n drive_p drive_n clk ready
xcore    vdd vss en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl gbp gbp gbn gbn cm cm xp xp xn xn vfb vfb en_int amp_ok
+        phasetia_analog
xctrl    vdd vss clk en_int amp_ok ready
+        phasetia_ctrl
.ends phasetia

*------------------------------------------------------------------------------
* Core with every loop-break pair brought out
*------------------------------------------------------------------------------
* The agcstep and loops benches open one pair at a time; the top level above
* ties each pair to one net.
.subckt phasetia_core vdd vss en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl_i gbp gbp_i gbn gbn_i cm cm_i xp xp_i xn xn_i vfb vfb_i
xcore    vdd vss en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl_i gbp gbp_i gbn gbn_i cm cm_i xp xp_i xn xn_i vfb vfb_i
+        en_int amp_ok
+        phasetia_analog
.ends phasetia_core

*------------------------------------------------------------------------------
* Analog blocks, with en_int and amp_ok brought out to the ready logic
*------------------------------------------------------------------------------
.subckt phasetia_analog vdd vss en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl_i gbp gbp_i gbn gbn_i cm cm_i xp xp_i xn xn_i vfb vfb_i
+        en_int amp_ok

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

* wire-load estimates of the nets that do not end in the extracted rgc and
* vga (vga_p and vga_n keep the ssf's share)
cw_vga_p   vga_p    vss  10f
cw_vga_n   vga_n    vss  10f
cw_drv_p   drive_p  vss  20f
cw_drv_n   drive_n  vss  20f
cw_clk     clk      vss   5f
.ends phasetia_analog

*------------------------------------------------------------------------------
* Ready logic, rtl/phasetia_ctrl.sv run in Icarus
*------------------------------------------------------------------------------
* The kit's buffers stand at the ports as the flow places them, so the inputs
* switch near half the supply and ready gets real edges and levels.
.subckt phasetia_ctrl vdd vss clk en_int amp_ok ready
xin_clk  clk      vss vss vdd vdd clk_b    sky130_fd_sc_hd__buf_1
xin_en   en_int   vss vss vdd vdd en_b     sky130_fd_sc_hd__buf_1
xin_ok   amp_ok   vss vss vdd vdd ok_b     sky130_fd_sc_hd__buf_1
xout     ready_a  vss vss vdd vdd ready    sky130_fd_sc_hd__buf_2

ain      [clk_b en_b ok_b]  [clk_d en_d ok_d]  ctrl_in
alogic   [clk_d en_d ok_d]  [ready_d]          ctrl_logic
aout     [ready_d]          [ready_a]          ctrl_out

* bridge delays in place of XSPICE's 1 ns, clk to ready as a sky130hd flop
.model ctrl_in    adc_bridge in_low={vdd/2} in_high={vdd/2}
+                 rise_delay=10p fall_delay=10p
.model ctrl_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                 t_rise=100p t_fall=100p
.model ctrl_logic d_cosim simulation="ivlng" delay=0.4n
+                 sim_args=["$ROOT/build/ctrl/phasetia_ctrl.vvp"]
.ends phasetia_ctrl
