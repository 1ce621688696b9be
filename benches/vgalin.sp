* phasetia vga gain against amplitude
*==============================================================================
* vgalin.sp   Chain gain against drive amplitude at both regulated points
*==============================================================================

.param f0   = 17.93e6
.param cpad = 4p
.param c0   = 30f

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

* gain control driven through a resistor
vset     set      0        0.9
rctrl    set      vctrl_i  10k

.include $ROOT/spice/phasetia.spice

.control
set num_threads=1
save drive_p drive_n

*------------------------------------------------------------------------------
* Regulated points from a small ac sweep of vctrl
*------------------------------------------------------------------------------
* State is kept in shell variables, because every analysis opens a new plot
set found_79 = 0
set found_91 = 0
set previous_zt = 0
set previous_control = 0
foreach control 0.40 0.41 0.42 0.43 0.44 0.45 0.46 0.47 0.48 0.49 0.50 0.51 0.52 0.53 0.54 0.55 0.56 0.57 0.58 0.59 0.60 0.61 0.62 0.63 0.64 0.65 0.66 0.67 0.68 0.69 0.70 0.71 0.72 0.73 0.74 0.75 0.76 0.77 0.78 0.79 0.80 0.81 0.82 0.83 0.84 0.85 0.86 0.87 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.00 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.10 1.11 1.12 1.13 1.14 1.15 1.16 1.17 1.18 1.19 1.20 1.21 1.22 1.23 1.24 1.25 1.26 1.27 1.28 1.29 1.30 1.31 1.32 1.33 1.34 1.35 1.36 1.37 1.38 1.39 1.40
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
* Drive waveform at each amplitude, from about 10 to 360 mV
*------------------------------------------------------------------------------
* The post script takes the gain from the fundamental of each waveform, because
* the gain control acts on the fundamental and not on the crest.
set wr_singlescale
set wr_vecnames
echo "tone 17.93e6"
foreach target 79 91
  set found = 0
  if ($target = 79) & ($found_79 = 1)
    set found = 1
    set zt_target = 79.3
    set control = $point_79
  end
  if ($target = 91) & ($found_91 = 1)
    set found = 1
    set zt_target = 91.0
    set control = $point_91
  end
  if $found = 1
    alter vset dc = $control
    echo "point $target $control"
    set gain_last = $zt_target
    foreach drive_mv 10 60 120 200 280 360
      * each step is scaled by the crest gain just measured, which is close
      * enough to place the next amplitude
      let amplitude = 1e-3 * $drive_mv / 10^($gain_last / 20)
      alter @iin[sin] = [ 0 $&amplitude 17.93e6 ]
      tran 0.5n 3u 2.5u
      let vd = v(drive_p) - v(drive_n)
      let vpk = (vecmax(vd) - vecmin(vd)) / 2
      let gain = db(vpk / amplitude)
      set gain_last = "$&gain"
      wrdata vgalin_{$target}_{$drive_mv}.dat vd
      echo "step $target $drive_mv $&amplitude"
      destroy
    end
  end
end
.endc
.end
