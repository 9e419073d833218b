* lsh1: notac_lsh1 (single-output level shifter) delay and static current, driven by kit cells on DVDD
* The kit standard cells are instantiated by name; signoff puts their netlists in the run's
* cells.spice and drops this .include (kept so the deck also runs in plain ngspice).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vavdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* logic-level stimulus: 2 ns edges through a source resistance into a kit buffer (as in the lsh bench)
vstim s 0 PULSE(0 {dvdd} 20n 2n 2n 98n 200n)
rstim s s1 1k
xb0 a s1 dvdd 0 sg13g2_buf_1
* true / complement pair from kit cells on DVDD, as in the channel
xbt in a dvdd 0 sg13g2_buf_1
xbc inb a dvdd 0 sg13g2_inv_1
xdut in inb out dvdd vdd 0 notac_lsh1
* the output loaded like a control line: wire plus a few switch gates
cout out 0 100f
.control
tran 0.05n 200n
meas tran t_in_r when v(in)={dvdd/2} rise=1
meas tran t_in_f when v(in)={dvdd/2} fall=1
meas tran t_o_r when v(out)={vdd/2} rise=1
meas tran t_o_f when v(out)={vdd/2} fall=1
* static AVDD current, in high (90..118 ns) and in low (185..200 ns)
meas tran i_hi avg i(vavdd) from=90n to=118n
meas tran i_lo avg i(vavdd) from=185n to=200n
let tpd_rise_ns = (t_o_r - t_in_r)*1e9
let tpd_fall_ns = (t_o_f - t_in_f)*1e9
let tpd_max_ns = max(tpd_rise_ns, tpd_fall_ns)
let ileak_na = max(abs(i_hi), abs(i_lo))*1e9
print tpd_rise_ns tpd_fall_ns tpd_max_ns ileak_na
.endc
.end
