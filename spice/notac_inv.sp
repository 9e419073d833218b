* notac_inv: sg13_hv inverter at AVDD, used inside blocks to make the complement of a control.
* Small: it only drives the gates of a few switches (tens of fF), edges of a few ns suffice.
.subckt notac_inv a y vdd vss
* NMOS pull-down, minimum hv length
XMN y a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
* PMOS pull-up, twice the NMOS width for similar rise and fall
XMP y a vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
* estimated wire load on the output inside the cell
Cest_y y vss 2f
.ends notac_inv
