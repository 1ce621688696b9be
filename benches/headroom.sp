* phasetia signal-path headroom
*==============================================================================
* headroom.sp   Saturation margin of the signal path at the crest
*==============================================================================

.param f0     = 17.93e6
.param cpad   = 4p
.param c0     = 30f

*------------------------------------------------------------------------------
* Supply, enable and amplitude reference
*------------------------------------------------------------------------------
vsup     vdd      0        {vdd}
ven      en_src   0        {vdd}
ren      en_src   en       1k
vref     vamp_src 0        0.3
rref     vamp_src vamp     10k

*------------------------------------------------------------------------------
* Differential sinusoidal current into the sense pads
*------------------------------------------------------------------------------
iin      sense_n  sense_p  dc 0 ac 1 sin(0 1u {f0})
cpad_sp  sense_p  0        {cpad}
cpad_sn  sense_n  0        {cpad}
c0_sp    sense_p  0        {c0}
c0_sn    sense_n  0        {c0}

*------------------------------------------------------------------------------
* phasetia core, gain-control loop opened at vctrl
*------------------------------------------------------------------------------
xdut     vdd 0 en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl_i gbp gbp gbn gbn cm cm xp xp xn xn vfb vfb
+        phasetia_core

* resonator pins without the motional branch
cpad_dp  drive_p  0        {cpad}
cpad_dn  drive_n  0        {cpad}
c0_dp    drive_p  0        {c0}
c0_dn    drive_n  0        {c0}
cclk     clk      0        100f

vset     set      0        0.9
rctrl    set      vctrl_i  10k

.include $ROOT/spice/phasetia.spice

.control
set num_threads=1
set vdrive = 0.3

*------------------------------------------------------------------------------
* Signal-path devices in saturation
*------------------------------------------------------------------------------
* Device parameters carry schematic names, so this bench runs with --schematic.
* The triode degeneration of the vga and the diodes of the ssf are left out.
set devices = ( xrgc.xm1.msky130_fd_pr__nfet_03v3_nvt xrgc.xm3.msky130_fd_pr__nfet_03v3_nvt )
set devices = ( $devices xrgc.xm5.msky130_fd_pr__nfet_01v8 xrgc.xm6.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xrgc.xm7.msky130_fd_pr__nfet_01v8_lvt xrgc.xm9.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xrgc.xm13.msky130_fd_pr__pfet_01v8 xrgc.xm14.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xvga.xm1.msky130_fd_pr__nfet_01v8_lvt xvga.xm2.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xvga.xm5.msky130_fd_pr__nfet_01v8 xvga.xm6.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xvga.xm16.msky130_fd_pr__pfet_01v8_lvt xvga.xm17.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xvga.xm8.msky130_fd_pr__pfet_01v8_lvt xvga.xm9.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xssf.xm3.msky130_fd_pr__pfet_01v8 xssf.xm7.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xssf.xm4.msky130_fd_pr__nfet_01v8 xssf.xm8.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xssf.xm5.msky130_fd_pr__nfet_01v8_lvt xssf.xm9.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xssf.xm6.msky130_fd_pr__pfet_01v8_lvt xssf.xm10.msky130_fd_pr__pfet_01v8_lvt )
save drive_p drive_n
foreach device $devices
  save @m.xdut.xcore.{$device}[vds] @m.xdut.xcore.{$device}[vdsat]
end

*------------------------------------------------------------------------------
* Regulated points from a small ac sweep of vctrl
*------------------------------------------------------------------------------
set found_79 = 0
set found_91 = 0
set previous_zt = 0
set previous_control = 0
foreach control 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10 1.12 1.14 1.16 1.18 1.20 1.22 1.24 1.26 1.28 1.30 1.32 1.34 1.36 1.38 1.40
  alter vset dc = $control
  ac lin 1 17.93e6 17.93e6
  let zt = db(v(drive_p) - v(drive_n))
  if ($found_79 = 0) & ($previous_control > 0) & (zt >= 79.3) & ($previous_zt < 79.3)
    let point = $previous_control + ($control - $previous_control) * (79.3 - $previous_zt) / (zt - $previous_zt)
    set point_79 = "$&point"
    set found_79 = 1
  end
  if ($found_91 = 0) & ($previous_control > 0) & (zt >= 91.0) & ($previous_zt < 91.0)
    let point = $previous_control + ($control - $previous_control) * (91.0 - $previous_zt) / (zt - $previous_zt)
    set point_91 = "$&point"
    set found_91 = 1
  end
  set previous_zt = "$&zt"
  set previous_control = $control
  destroy
end

*------------------------------------------------------------------------------
* Crest of the regulated swing at each point
*------------------------------------------------------------------------------
set headroom_worst = 10000
set worst_device = none
foreach target 79 91
  set found = 0
  if ($target = 79) & ($found_79 = 1)
    set found = 1
    set gain_last = 79.3
    set control = $point_79
  end
  if ($target = 91) & ($found_91 = 1)
    set found = 1
    set gain_last = 91.0
    set control = $point_91
  end
  if $found = 1
    alter vset dc = $control

    * the second pass is scaled by the gain that the first one measured
    foreach pass 1 2
      let amplitude = $vdrive / 10^($gain_last / 20)
      alter @iin[sin] = [ 0 $&amplitude 17.93e6 ]
      tran 0.5n 3u 2u
      let vd = v(drive_p) - v(drive_n)
      let vpk = (vecmax(vd) - vecmin(vd)) / 2
      let gain = db(vpk / amplitude)
      set gain_last = "$&gain"
      if $pass < 2
        destroy
      end
    end

    let drive = 1000 * vpk
    let common = mean((v(drive_p) + v(drive_n)) / 2)
    echo "crest_mv_$target = $&drive"
    echo "drive_cm_v_$target = $&common"
    set headroom_point = 10000
    foreach device $devices
      let margin = 1000 * vecmin(abs(@m.xdut.xcore.{$device}[vds]) - abs(@m.xdut.xcore.{$device}[vdsat]))
      echo "margin $target $device $&margin mV"
      if margin < $headroom_point
        set headroom_point = "$&margin"
      end
      if margin < $headroom_worst
        set headroom_worst = "$&margin"
        set worst_device = $device
      end
    end
    echo "headroom_mv_$target = $headroom_point"
    destroy
  end
end

* printed only when both points were found
if ($found_79 = 1) & ($found_91 = 1)
  echo "headroom_mv = $headroom_worst"
  echo "worst device $worst_device"
end
.endc
.end
