* test input of tools/merge_extraction.py: a flat extraction typed in, in Magic's form
* X0 and X1 are one device's fingers with d and s drawn the other way round (unequal as/ad, ps/pd);
* X2 differs in l, X3 in the gate, X4 in the bulk, X5 in the model: none of those merges.
* X10 and X11 share both plates (10x10 and 10x20 um); X12 has the plates the other way round;
* X13 and X14 are shorted dummies. Cw0 and Cw1 lie between the same two nets, in either order.
.subckt cell a b out vdd vss
X0 out a n1 vss sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X1 n1 a out vss sg13_hv_nmos ad=0.3p pd=2u
+ as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X2 out a n1 vss sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=1u pre_layout=0
X3 out b n1 vss sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X4 out a n1 a sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X5 out a n1 vss sg13_hv_pmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X10 a b cap_cmim l=10u w=10u
X11 a b cap_cmim l=10u w=20u
X12 b a cap_cmim l=10u w=10u
X13 vss vss cap_cmim l=10u w=10u
X14 b b cap_cmim l=10u w=10u
Cw0 a b 1e-15
Cw1 b a 2f
Cw2 a vss 5e-16
Cw3 b vss 0.25f
Cw4 n1 out 1.5e-16
.ends cell
