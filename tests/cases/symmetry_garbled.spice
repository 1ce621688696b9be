* symmetry test netlist
*==============================================================================
* symmetry_garbled.spice   A capacitor whose value is not a number
*==============================================================================

.subckt one vdd vss a b
C0 a vss 10f
C1 b vss ten
.ends one
