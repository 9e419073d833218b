* ota_loop_core: loop gain and phase margin of the drawn notac_core while integrating
* Why a copy of benches/ota_loop.sp: that deck builds the core from notac_ota and its own
* capacitors and switches, and breaks the loop between S and the OTA's - gate (Tian). The extracted
* core is one flat cell in which S and that gate are one net, so there is no point to break.
* This deck instantiates notac_core itself (the extracted netlist under signoff) and drives the
* OTA's + input instead: with OUT = A*(v+ - v-) and S = beta*OUT, the ratio H = v(s)/v(vref2) at
* the core's vref2 port is T/(1 + T), so T = H/(1 - H), T = A*beta, positive at DC.
* This holds but for the OTA's common-mode gain and for what reaches S from vref2 other than
* through the OTA (the open cfr switch; 5 fF of extracted coupling between the vref2 and s wires
* against ~8 pF on S). On the schematic at tt it gave 84.9 deg against ota_loop's 83.7 deg (Tian
* at the gate; that deck has Cf = 5.28 pF, the schematic's default is 5.4 pF).
* Same conditions as ota_loop's integrating half: cff closed, az and cfr open, S held at OUT's DC
* level by 1 GH (open at every ac frequency used), X on 4.2 pF and held at VREF1 by 1 GH,
* OUT loaded by the core's Cl and the S/H's Cs = 4 pF. Only the integrating configuration: the
* auto-zero one closes cfr, which ties vref2 to P and Cf, so this injection does not hold there.
* The instance takes no parameters: the extracted netlist has none. Under --schematic the core's
* defaults apply (cf = 5.4p); the drawn core has Cf = 30 units = 5.33 pF as the kit makes it.
vdd vdd 0 {vdd}
* VREF2 through 100 ohm with 100 nF to ground; the injection source sits between it and the core
vref vref_s 0 1.0
rref vref_s vref2 100
cref vref2 0 100n
vinj vref2c vref2 dc 0 ac 1
* bias current 5 uA from AVDD into ib, 10 Mohm in parallel
iib vdd ib 5u
rib vdd ib 10meg
* VREF1 (X's level after the conversion reset) through 100 ohm with 100 nF
vr1 vref1_s 0 0.5
rr1 vref1_s vref1 100
cr1 vref1 0 100n
* controls: az open, cff closed, cfr open
vaz c_az 0 0
vcff c_cff 0 {vdd}
vcfr c_cfr 0 0
XCORE x s out vref2c ib c_az c_cff c_cfr vdd 0 notac_core
* sensor side: bridge 2 pF + Cp 2 pF + trim ~0.2 pF = 4.2 pF on X (bench model), DC at VREF1
cx x 0 4.2p
lx x vref1 1g
* DC hold of S (the charge state after auto-zero)
lhold out s 1g
* S/H input capacitor Cs = 4 pF on OUT
XCS_sh out 0 cap_cmim w=51.6u l=51.6u

.control
op
print v(out) v(s)
ac dec 40 100 1g
let h = v(s)/v(vref2c)
let t = h/(1 - h)
let tm = abs(t)
let tp = 180/pi*cph(t)
meas ac ugf_i when tm=1 fall=1
meas ac ph_i find tp when tm=1 fall=1
meas ac t1k_i find tm at=1e3
let pm_int_deg = 180 + ph_i
let ugf_int_mhz = ugf_i/1e6
let loop_gain_1khz_db = 20*log10(t1k_i)
echo "pm_int_deg = $&pm_int_deg"
echo "ugf_int_mhz = $&ugf_int_mhz"
echo "loop_gain_1khz_int_db = $&loop_gain_1khz_db"
.endc
.end
