* boost_loop: loop gain of notac_ota's gain-boost loop (XMBF follower, XMBA common source, cnb) (design review R7)
* Method: Tian's two-injection method (voltage, then current) at the break VBST inside notac_ota, a
* 0 V source between the boost output cnb and XMN4's gate cnbg: it keeps the DC operating point. The
* test voltage is VBST's AC value (altered through its flattened name v.xotai.vbst); the test current
* is injected into cnb (the driving side) from this deck through the flattened node xotai.cnb.
* The OTA sits in the integrating configuration of benches/ota_loop.sp (cff closed, az and cfr open,
* C1 6 pF with 4.2 pF on X, Cf 5.28 pF, Cl 6 pF + Cs 4 pF on OUT, S DC-held through 1 GH by a
* servo that puts OUT at 1.0 V = VREF2, then at the swing's ends 0.4 and 1.6 V); the main loop stays
* closed, as in use. A second copy in the auto-zero configuration (az and cfr closed, cff open)
* gives the same figures in that half.
* Checked (doc/notes-ota.md): a second Tian break (ls to XMBA's gate) agrees within 1.5 deg; a
* voltage-only break (1 GH + 1 F at XMN4's gate) does not: it takes XMN4's gate off cnb.
* Keep the networks in step with benches/ota_loop.sp and spice/notac_core.sp.
* Figures: pm_deg (least over OUT = 0.4, 1.0 and 1.6 V, integrating), ugf_mhz (at that level),
* dc_gain_db (T at 100 Hz, OUT = 1.0 V), f2_int_v and cnb_int_v (boost loop's levels there);
* pm_az_deg, ugf_az_mhz, dc_gain_az_db in auto-zero.
* T is positive at DC for negative feedback; pm = 180 + phase(T) at |T| = 1.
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
xotai vref2 si outi ibi vdd 0 notac_ota
* test current into the boost output cnb (flattened node of the OTA instance)
iinji 0 xotai.cnb dc 0 ac 0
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
* DC hold of S through a servo that sets OUT to vset (open at every ac frequency used): at 1.0 V
* this is the charge state after auto-zero; 0.4 and 1.6 V are the ends of OUT's swing (F5),
* where XMN4 (bottom) and XMP6 (top) have the least headroom
vset set 0 1.0
* (slope 10 V/V, bounded to +-50 mV around VREF2: unbounded, the operating point found S at
* -0.92 V with the open az switch's NMOS turned on and OUT stuck at 0.21 V, a state of the bench only)
efb fb 0 value = {1.0 + 0.05*tanh(200*(v(outi) - v(set)))}
lhold fb si 1g

* ================= auto-zero configuration =================
xotaa vref2 sa outa iba vdd 0 notac_ota
iinja 0 xotaa.cnb dc 0 ac 0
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
* integrating, OUT at 1.0, 0.4 and 1.6 V in turn (plots op1/ac1/ac2, op2/ac3/ac4, op3/ac5/ac6);
* auto-zero in ac7/ac8. Unrolled: a new vector cannot be made in the const plot from a loop.
* Tian: T = -1/(1 - 1/(2(i1*v2 - v1*i2) + v1 + i2)), v at the driving side cnb, i through VBST
* (from cnb into cnbg), as in benches/ota_loop.sp; positive at DC for negative feedback.
* ---- OUT = 1.0 V ----
alter vset dc = 1.0
op
let out_m = v(outi)
let f2_m = v(xotai.f2)
let cnb_m = v(xotai.cnb)
echo "op, integrating: OUT $&out_m V, f2 $&f2_m V, cnb $&cnb_m V"
alter v.xotai.vbst acmag=1
ac dec 40 100 10g
alter v.xotai.vbst acmag=0
alter iinji acmag=1
ac dec 40 100 10g
alter iinji acmag=0
let t_m = -1/(1-1/(2*(ac1.i(v.xotai.vbst)*ac2.v(xotai.cnb)-ac1.v(xotai.cnb)*ac2.i(v.xotai.vbst))+ac1.v(xotai.cnb)+ac2.i(v.xotai.vbst)))
let tm_m = abs(t_m)
let tp_m = 180/pi*cph(t_m)
meas ac ugf_m when tm_m=1 fall=1
meas ac ph_m find tp_m when tm_m=1 fall=1
meas ac t0_m find tm_m at=100
let pm_m = 180 + ph_m
let ugfm_m = ugf_m/1e6
let dc_m = 20*log10(t0_m)
echo "boost loop, integrating: pm $&pm_m deg, ugf $&ugfm_m MHz, T(100 Hz) $&dc_m dB"
* ---- OUT = 0.4 V ----
alter vset dc = 0.4
op
let out_l = v(outi)
let f2_l = v(xotai.f2)
let cnb_l = v(xotai.cnb)
echo "op, integrating: OUT $&out_l V, f2 $&f2_l V, cnb $&cnb_l V"
alter v.xotai.vbst acmag=1
ac dec 40 100 10g
alter v.xotai.vbst acmag=0
alter iinji acmag=1
ac dec 40 100 10g
alter iinji acmag=0
let t_l = -1/(1-1/(2*(ac3.i(v.xotai.vbst)*ac4.v(xotai.cnb)-ac3.v(xotai.cnb)*ac4.i(v.xotai.vbst))+ac3.v(xotai.cnb)+ac4.i(v.xotai.vbst)))
let tm_l = abs(t_l)
let tp_l = 180/pi*cph(t_l)
meas ac ugf_l when tm_l=1 fall=1
meas ac ph_l find tp_l when tm_l=1 fall=1
meas ac t0_l find tm_l at=100
let pm_l = 180 + ph_l
let ugfm_l = ugf_l/1e6
let dc_l = 20*log10(t0_l)
echo "boost loop, integrating: pm $&pm_l deg, ugf $&ugfm_l MHz, T(100 Hz) $&dc_l dB"
* ---- OUT = 1.6 V ----
alter vset dc = 1.6
op
let out_h = v(outi)
let f2_h = v(xotai.f2)
let cnb_h = v(xotai.cnb)
echo "op, integrating: OUT $&out_h V, f2 $&f2_h V, cnb $&cnb_h V"
alter v.xotai.vbst acmag=1
ac dec 40 100 10g
alter v.xotai.vbst acmag=0
alter iinji acmag=1
ac dec 40 100 10g
alter iinji acmag=0
let t_h = -1/(1-1/(2*(ac5.i(v.xotai.vbst)*ac6.v(xotai.cnb)-ac5.v(xotai.cnb)*ac6.i(v.xotai.vbst))+ac5.v(xotai.cnb)+ac6.i(v.xotai.vbst)))
let tm_h = abs(t_h)
let tp_h = 180/pi*cph(t_h)
meas ac ugf_h when tm_h=1 fall=1
meas ac ph_h find tp_h when tm_h=1 fall=1
meas ac t0_h find tm_h at=100
let pm_h = 180 + ph_h
let ugfm_h = ugf_h/1e6
let dc_h = 20*log10(t0_h)
echo "boost loop, integrating: pm $&pm_h deg, ugf $&ugfm_h MHz, T(100 Hz) $&dc_h dB"
* ---- auto-zero copy (OUT = S near VREF2) ----
alter v.xotaa.vbst acmag=1
ac dec 40 100 10g
alter v.xotaa.vbst acmag=0
alter iinja acmag=1
ac dec 40 100 10g
let ta = -1/(1-1/(2*(ac7.i(v.xotaa.vbst)*ac8.v(xotaa.cnb)-ac7.v(xotaa.cnb)*ac8.i(v.xotaa.vbst))+ac7.v(xotaa.cnb)+ac8.i(v.xotaa.vbst)))
let tam = abs(ta)
let tap = 180/pi*cph(ta)
meas ac ugf_a when tam=1 fall=1
meas ac ph_a find tap when tam=1 fall=1
meas ac t0_a find tam at=100
let pm_az_deg = 180 + ph_a
let ugf_az_mhz = ugf_a/1e6
let dc_gain_az_db = 20*log10(t0_a)
* figures: the integrating margin is the least of the three levels
let pm_deg = ac2.pm_m
let ugf_mhz = ac2.ugfm_m
if ac4.pm_l < pm_deg
  let pm_deg = ac4.pm_l
  let ugf_mhz = ac4.ugfm_l
end
if ac6.pm_h < pm_deg
  let pm_deg = ac6.pm_h
  let ugf_mhz = ac6.ugfm_h
end
let dc_gain_db = ac2.dc_m
let f2_int_v = op1.f2_m
let cnb_int_v = op1.cnb_m
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "f2_int_v = $&f2_int_v"
echo "cnb_int_v = $&cnb_int_v"
echo "pm_az_deg = $&pm_az_deg"
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "dc_gain_az_db = $&dc_gain_az_db"
.endc
.end
