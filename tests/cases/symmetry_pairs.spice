* symmetry test netlist
*==============================================================================
* symmetry_pairs.spice   Two cells with known capacitance totals
*==============================================================================

.subckt one vdd vss a b
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a vss 10f
C1 b vss 8e-15
C2 a b 2f
Cw3 b vdd
+ 1e-15
.ends one

.subckt two vdd vss x y
C0 x vss 0.02p
C1 y vss 25f
.ends two
