* synthetic phasetia_core for the loops bench test
*==============================================================================
* loops_core.spice   Behavioural loops of known margin in place of the core
*==============================================================================
* Each pair NET, NET_i closes one loop: NET_i -> gain -a0 with poles p1, p2
* -> rout -> NET, with NET_i loaded by rin || cin. tests/loops.test computes
* the margin that each should read from the same values.

.subckt loop_stage out in a0=1000 p1=1e5 p2=1e8 rout=1k rin=100k cin=0.2p
e1       s1       0        in       0        {-a0}
r1       s1       n1       1k
c1       n1       0        {1/(2*3.14159265358979*1k*p1)}
e2       s2       0        n1       0        1
r2       s2       n2       1k
c2       n2       0        {1/(2*3.14159265358979*1k*p2)}
e3       s3       0        n2       0        1
r3       s3       out      {rout}
rl       in       0        {rin}
cl       in       0        {cin}
.ends loop_stage

.subckt phasetia_core vdd vss en vamp sense_p sense_n drive_p drive_n clk
+        vctrl vctrl_i gbp gbp_i gbn gbn_i cm cm_i xp xp_i xn xn_i vfb vfb_i
xcm      cm       cm_i     loop_stage a0=1000  p1=1e5   p2=1e8
xgbp     gbp      gbp_i    loop_stage a0=300   p1=1e6   p2=5e8   rout=5k  rin=20k
xgbn     gbn      gbn_i    loop_stage a0=300   p1=1e6   p2=1.5e8 rout=5k  rin=20k
xxp      xp       xp_i     loop_stage a0=50    p1=2e6   p2=3e7   rout=200 rin=1Meg cin=1p
xxn      xn       xn_i     loop_stage a0=-50   p1=2e6   p2=3e8   rout=200 rin=1Meg cin=1p
xvfb     vfb      vfb_i    loop_stage a0=2000  p1=1e3   p2=1e7
rsp      sense_p  0        10k
rsn      sense_n  0        10k
rdp      drive_p  0        10k
rdn      drive_n  0        10k
ren      en       0        100k
rvamp    vamp     0        100k
rclk     clk      0        100k
rvctrl   vctrl    0        100k
rvctrli  vctrl_i  0        100k
.ends phasetia_core
