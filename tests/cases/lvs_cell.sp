* test input of tools/lvs_netlist.py: a cell with estimated wire loads (one on a continuation
* line's device's node), a kit device on two lines, and an ideal source that must stay
.subckt cell a b vdd vss w1=1u
XM1 n1 a vss vss sg13_hv_nmos w={w1} l=1u
Cest_n1 n1 vss 10f
XM2 b n1 vss vss sg13_hv_nmos w=2u
+ l=1u
CEST_b b vss
+ 5f
VW2 n2 b 0
XM3 n2 n2 vdd vdd sg13_hv_pmos w=1u l=1u
.ends cell
