* phasetia bias start-up bench
*==============================================================================
* biasstart.sp   Bias cell start-up from a supply ramp
*==============================================================================

.param tramp = 1u
.param tstop = {1.2*tramp + 10u}
.param tmax  = {tramp/200}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

*------------------------------------------------------------------------------
* Supply ramp, en tied to the supply
*------------------------------------------------------------------------------
vsup     vdd      0        pwl(0 0 {tramp} {vdd})

xbias    vdd 0 vdd en_int bias_ok vcm ib_rgc ib_vga ib_ssf ib_agc ib_clk  bias

*------------------------------------------------------------------------------
* Block loads, each a kit NMOS diode behind an ammeter
*------------------------------------------------------------------------------
vm_rgc   ib_rgc   d_rgc    0
vm_vga   ib_vga   d_vga    0
vm_ssf   ib_ssf   d_ssf    0
vm_agc   ib_agc   d_agc    0
vm_clk   ib_clk   d_clk    0
xd_rgc   d_rgc d_rgc 0 0  sky130_fd_pr__nfet_01v8 L=2 W=2  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd_vga   d_vga d_vga 0 0  sky130_fd_pr__nfet_01v8 L=1 W=4  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xd_ssf   d_ssf d_ssf 0 0  sky130_fd_pr__nfet_01v8 L=1 W=2  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd_agc   d_agc d_agc 0 0  sky130_fd_pr__nfet_01v8 L=2 W=20 nf=20 ad=2.9  as=3.19 pd=25.8 ps=28.38 nrd=0.0145 nrs=0.0145
xd_clk   d_clk d_clk 0 0  sky130_fd_pr__nfet_01v8 L=1 W=2  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

*------------------------------------------------------------------------------
* Ramp, then settle
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(en_int) v(bias_ok) i(vm_rgc) i(vm_vga) i(vm_ssf) i(vm_agc) i(vm_clk)
tran $&tmax $&tstop 0 $&tmax uic

* output currents in uA
let i_rgc = i(vm_rgc) * 1e6
let i_vga = i(vm_vga) * 1e6
let i_ssf = i(vm_ssf) * 1e6
let i_agc = i(vm_agc) * 1e6
let i_clk = i(vm_clk) * 1e6
let i_min = min(i_rgc, i_vga)
let i_min = min(i_min, i_ssf)
let i_min = min(i_min, i_agc)
let i_min = min(i_min, i_clk)
let last = length(i_min) - 1
let i_final = i_min[last]

* release by bias_ok, read once en_int has followed
let floor = 0.3 + 0 * v(vdd)
let half = max(v(vdd) / 2, floor)
let above = v(bias_ok) - half
meas tran t_ok when above = 0 rise = 1
let high = v(en_int) - max(0.9 * v(vdd), floor)
meas tran t_on when high = 0 rise = 1
* outputs are switched by en_int, so read them on the samples
* of the first 100 ns (or two steps) after en_int has risen
if t_on > 0
  let window = 2 * $&tmax
  if window < 100n
    let window = 100n
  end
  let after = (time gt t_on) and (time lt t_on + window)
  let valid = after and (v(en_int) gt 0.9 * v(vdd))
  let i_at_ok = vecmin(i_min + 1e6 * (1 - valid))
  meas tran en_glitch_v max v(en_int) from = 0 to = t_ok
  let ok_pct = 100 * i_at_ok / i_final
  echo "ibias_ua = $&i_final"
  if i_at_ok < 1e5
    echo "ok_pct = $&ok_pct"
  else
    echo "error: no sample after en_int rose"
  end
  echo "en_glitch_v = $&en_glitch_v"
else
  echo "error: en_int never rose"
end
.endc
.end
