* The cells of bench ota_loop
* notac_core, extracted by Magic
.subckt notac_core x s out vref2 ib c_az c_cff c_cfr vdd vss
X0 a b vdd vdd sg13_hv_pmos w=2u l=2u
.ends
* notac_tg
.subckt notac_tg a b en enb vdd vss wn=1u wp=2u
.ends
* notac_sh
.subckt notac_sh t_in vref2 c_shs c_shb c_shh vout vrefout ib vdd vss
.ends
.subckt notac_inv a y vdd vss
.ends
