* ota_loop: notac_ota loop gain and phase margin, integrating and auto-zero configurations
* Method: Tian's two-injection method (voltage then current injection) at the OTA's - input gate,
* which keeps the DC operating point. The bench instantiates notac_ota, notac_tg and notac_inv with
* the sizes and capacitors of notac_core (spice/notac_core.sp: az wn=0.6u wp=1.2u, cff wn=1u wp=2u,
* cfr wn=0.6u wp=1.2u; C1 6 pF with its bottom plate on X, Cf 5.28 pF (the channel's value) with its bottom plate on P,
* Cl 6 pF and the same estimated wire loads), since the loop must be broken between S and the gate.
* Keep the two in step when the core's sizes change.
* Integrating: cff closed, az and cfr open; S DC-held at OUT by a 1 GH inductor (open at AC: S only
* has capacitors at DC in this state, as after an auto-zero). Auto-zero: az and cfr closed, cff open.
* OUT load in both: Cl 6 pF + Cs 4 pF (the S/H input), as in the channel.
* Cl as in notac_core (XCL)
.param cl=6p
vdd vdd 0 {vdd}
* VREF2 through 100 ohm with 100 nF to ground
vref vref_s 0 1.0
rref vref_s vref2 100
cref vref2 0 100n
* bias currents 5 uA from AVDD into ib, 10 Mohm in parallel (one per configuration)
iibi vdd ibi 5u
ribi vdd ibi 10meg
iiba vdd iba 5u
riba vdd iba 10meg
* VREF1 (X's level after the conversion reset) through 100 ohm with 100 nF
vr1 vref1_s 0 0.5
rr1 vref1_s vref1 100
cr1 vref1 0 100n
* control levels (static in ac): on = vdd, off = 0
von on 0 {vdd}
voff off 0 0

* ================= integrating configuration =================
xotai vref2 gi outi ibi vdd 0 notac_ota
* loop break at the gate: vinj from the network side (si) to the gate (gi), current injected into si
vinji si gi dc 0 ac 0
iinji 0 si dc 0 ac 0
* sensor side: bridge 2 pF + Cp 2 pF + trim ~0.2 pF = 4.2 pF on X (bench model)
cxi xi 0 4.2p
* DC level of X (held by the bridge model and xrst in the channel); open at AC
lxi xi vref1 1g
XC1i si xi cap_cmim w={sqrt(6e-12/1.5e-3)} l={sqrt(6e-12/1.5e-3)}
XCFi si pfi cap_cmim w={sqrt(5.28e-12/1.5e-3)} l={sqrt(5.28e-12/1.5e-3)}
XCLi outi 0 cap_cmim w={sqrt(cl/1.5e-3)} l={sqrt(cl/1.5e-3)}
* S/H input capacitor Cs = 4 pF on OUT
XCS_shi outi 0 cap_cmim w=51.6u l=51.6u
* estimated wire/bottom-plate loads, as in notac_core
Cest_bp_c1i xi 0 0.6p
Cest_bp_cfi pfi 0 0.54p
Cest_si si 0 30f
Cest_outi outi 0 50f
Cest_pi pfi 0 20f
* switches: az open, cff closed, cfr open
xazi_inv off azbi vdd 0 notac_inv
xazi si outi off azbi vdd 0 notac_tg wn=0.6u wp=1.2u
xcffi_inv on cffbi vdd 0 notac_inv
xcffi pfi outi on cffbi vdd 0 notac_tg wn=1u wp=2u
xcfri_inv off cfrbi vdd 0 notac_inv
xcfri pfi vref2 off cfrbi vdd 0 notac_tg wn=0.6u wp=1.2u
* DC hold of S (the charge state after auto-zero): open at every ac frequency used
lhold outi si 1g

* ================= auto-zero configuration =================
xotaa vref2 ga outa iba vdd 0 notac_ota
vinja sa ga dc 0 ac 0
iinja 0 sa dc 0 ac 0
cxa xa 0 4.2p
lxa xa vref1 1g
XC1a sa xa cap_cmim w={sqrt(6e-12/1.5e-3)} l={sqrt(6e-12/1.5e-3)}
XCFa sa pfa cap_cmim w={sqrt(5.28e-12/1.5e-3)} l={sqrt(5.28e-12/1.5e-3)}
XCLa outa 0 cap_cmim w={sqrt(cl/1.5e-3)} l={sqrt(cl/1.5e-3)}
XCS_sha outa 0 cap_cmim w=51.6u l=51.6u
Cest_bp_c1a xa 0 0.6p
Cest_bp_cfa pfa 0 0.54p
Cest_sa sa 0 30f
Cest_outa outa 0 50f
Cest_pa pfa 0 20f
* switches: az closed, cff open, cfr closed
xaza_inv on azba vdd 0 notac_inv
xaza sa outa on azba vdd 0 notac_tg wn=0.6u wp=1.2u
xcffa_inv off cffba vdd 0 notac_inv
xcffa pfa outa off cffba vdd 0 notac_tg wn=1u wp=2u
xcfra_inv on cfrba vdd 0 notac_inv
xcfra pfa vref2 on cfrba vdd 0 notac_tg wn=0.6u wp=1.2u

.control
op
print v(outi) v(si) v(outa) v(sa)
alter vinji acmag=1
alter vinja acmag=1
ac dec 40 100 1g
alter vinji acmag=0
alter vinja acmag=0
alter iinji acmag=1
alter iinja acmag=1
ac dec 40 100 1g
* Tian: T = -1/(1 - 1/(2(i1*v2 - v1*i2) + v1 + i2)); positive at DC for negative feedback
let ti = -1/(1-1/(2*(ac1.i(vinji)*ac2.v(si)-ac1.v(si)*ac2.i(vinji))+ac1.v(si)+ac2.i(vinji)))
let ta = -1/(1-1/(2*(ac1.i(vinja)*ac2.v(sa)-ac1.v(sa)*ac2.i(vinja))+ac1.v(sa)+ac2.i(vinja)))
let tim = abs(ti)
let tam = abs(ta)
let tip = 180/pi*cph(ti)
let tap = 180/pi*cph(ta)
meas ac ugf_i when tim=1 fall=1
meas ac ugf_a when tam=1 fall=1
meas ac ph_i find tip when tim=1 fall=1
meas ac ph_a find tap when tam=1 fall=1
meas ac t1k_i find tim at=1e3
let pm_int_deg = 180 + ph_i
let pm_az_deg = 180 + ph_a
let ugf_int_mhz = ugf_i/1e6
let ugf_az_mhz = ugf_a/1e6
let loop_gain_1khz_db = 20*log10(t1k_i)
echo "pm_int_deg = $&pm_int_deg"
echo "pm_az_deg = $&pm_az_deg"
echo "ugf_int_mhz = $&ugf_int_mhz"
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "loop_gain_1khz_int_db = $&loop_gain_1khz_db"
.endc
.end
