* The cells of bench x
.subckt notac_ota inp inn out ib vdd vss
.ends
