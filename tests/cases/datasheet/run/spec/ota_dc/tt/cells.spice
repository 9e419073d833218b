* The cells of bench ota_dc
* notac_ota
.subckt notac_ota inp inn out ib vdd vss
.ends
