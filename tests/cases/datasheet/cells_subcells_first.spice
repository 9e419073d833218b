* The cells of bench sh
* notac_sh
.subckt notac_inv a y vdd vss
.ends notac_inv
.subckt notac_sh out vref2 vdd vss
.ends notac_sh
* notac_core, extracted by magic
.subckt notac_core x s out vdd vss
.ends notac_core
