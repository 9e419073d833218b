* test input of notac.netlist.subckt_block and break_gates: a flat cell as Magic extracts one,
* with a gate net that is a port (s) and one that is internal (nb), and a capacitor on each
.subckt core s out nbx vdd vss
X0 out s t t sg13_hv_pmos w=10u l=0.6u
X1 t s out t sg13_hv_pmos w=10u
+ l=0.6u
X2 s out vss cap_cmim l=10u w=10u
X3 out nb vss vss sg13_hv_nmos w=15u l=2u
X4 nb nbx vss vss sg13_hv_nmos w=1u l=5u
X5 s x cap_cmim l=10.83u w=10.83u
C0 s vss 1.5f
C1 nb vss 0.4f
.ends core
.subckt other a b
X0 a b b b sg13_hv_nmos w=1u l=1u
.ends other
