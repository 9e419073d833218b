* core_span: the channel's signal path from the exciter to the held output, one conversion at N = 24,
* to find where the charge of the block arithmetic goes (design review R4).
* Two copies side by side in one transient, each with its own references and bias:
*   _p: dC = +100 fF (+FS), _n: dC = -100 fF (-FS); imb = 0, trim at mid code 32 (+Cu a pulse).
* Each copy is wired as in spice/notac_channel.sp: the bench sensor of benches/sensor.inc driven by
* notac_exc (c_exc, c_xrst), notac_trim on X at code 32 with c_half = 0, notac_core (under sign-off
* its extraction: C1 34 and Cf 30 units of 0.183 pF), notac_sh on OUT, and the channel's estimated wire loads on X (60 fF),
* OUT (30 fF), VOUT and VREFOUT (40 fF each). Not here: the level shifters of the controls and their
* line loads (controls are AVDD-level sources through 200 ohm, as in benches/core_tran.sp) and the
* comparator on VOUT/VREFOUT (5 pF loads stand for it and the pins, as in the channel benches).
* References and bias as in architecture section 4: VEXC 1.0 V, VREF1 0.5 V, VREF2 1.0 V through
* 100 ohm with 100 nF (1 ohm series), ib_ota and ib_sh 5 uA with 10 Mohm. Trim bits are DC levels at
* DVDD (true/complement), as the logic holds them through a conversion. Solver: the project's block
* options only (no cshunt).
* Timing: the logic's (rtl/notac_ctrl.sv), tick 125 ns, period 16 ticks = 2 us. Conversion reset
* 0..4 us: xrst closed until tick 26 (3.25 us), cfr until tick 28 (3.5 us), az closed, cff open, EXP
* low. Period k (k = 0..23) starts at 4 us + 2 us*k:
*   periods 1..N-1: az opens at tick 0, cff closes at 1, EXP rises at 2, cff opens at 8, az closes
*                   at 9, EXP falls at 10;
*   period N-1 also: shb closes at tick 11, shh opens at 12, shs closes at 13;
*   period N (stretched): az opens at 0, cff closes at 1, EXP rises at 2, shb opens at 8, shs at 9,
*                   shh closes at 10, cff opens at 11, az closes at 12, EXP falls at 13.
* Held VOUT - VREFOUT is read at 55 us (3 us after period N ends; the sh bench settles in < 0.7 us).
*
* Charge bookkeeping of one pulse (pulse 12; each quantity read 1 ns before az opens, tick 0, where S
* sits at its auto-zeroed level and EXP has been low for 6 ticks, and 1 ns before cff opens, tick 8),
* per 100 fF of dC, i.e. (copy _p - copy _n)/2; what az and cff inject is the same in both copies
* and cancels. (At tick 2 the loop is still recovering from cff closing, where OUT moves from the
* auto-zero level to P's: S is 17 to 18 mV off then at tt, so tick 2 is no reference.)
*   vexc_v        VEXC at the exciter (behind the bench's 100 ohm)
*   exc_swing_v   mean step of EXP (up) and EXN (down) at the rising edge: the exciter's part
*   qe_fc         charge the sensor puts on X with X held: (C+ dEXP - C- dEXN) of _p minus _n, over 2
*                 (C+ and C- are the sensor's linear capacitors: 1.1 and 0.9 pF at +FS, swapped at -FS)
*   cx_pf         X's capacitance to everything but C1 (sensor, trim, exciter, wiring, C1's bottom
*                 plate): (qe_p - qe_n - C1 d(Vx - Vs))/dVx, differences of the two copies
*   qc1_fc        charge through C1: C1 * d(Vx - Vs), with C1 as the drawn core's 34 cap_cmim units of
*                 11.0 um make it (6.231 pF at tt: 1.5 fF/um2 and 40 aF/um of perimeter; c1_pf)
*   qcf_fc        charge into Cf: Cf * d(Vs - Vp), Cf as its 30 units make it (5.498 pF at tt; cf_pf).
*                 The extraction adds wiring coupling in parallel (about 48 fF S to X and 54 fF S to
*                 P, notes on the core layout), which these two leave out.
*   ds_uv         S at tick 8 minus S at tick 0, (_p - _n)/2: what the loop left on S
*   qs_ratio      qcf_fc over the arithmetic's 111.1 fC
*   qcf1_fc, qcf23_fc, qcf24_fc  qcf_fc of pulses 1, 23 and 24 (24: tick 0 to cff opening at tick 11)
* Conversion:
*   qcf_mean_fc   mean charge into Cf over the 24 pulses, from OUT (Cf * (OUT at the 24th cff opening
*                 - OUT before the first EXP edge)/24), (_n - _p)/2
*   out_span_v    OUT(_n) - OUT(_p) at shs opening (tick 9 of period N)
*   ksf_in_place  held span over out_span_v: k*Gsf of the S/H in place
*   slope_v_per_ff held (VOUT - VREFOUT) of _p minus _n over 200 fF
*   span_v        slope_v_per_ff * 200 fF: the channel's span figure
* The runs and what they show: doc/design-notes.md, "Span: where the charge goes (design review R4)".
.include $ROOT/benches/sensor.inc
.param t0=4u tper=2u tick=125n
* the kit's MIM area capacitance at this corner (from its cap corner section), for the bookkeeping
.csparam carea={cap_carea}
* start of period N-1 and of period N (the 23rd and 24th periods)
.param tn1={t0+22*tper} tn={t0+23*tper}
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* ---- controls at AVDD level, 2 ns edges, through 200 ohm (shared by the two copies) ----
* c_az: closed in reset; opens at tick 0, closes at tick 9 (23 periods); period N: closes at tick 12
vaz caz_s caz_m PULSE({vdd} 0 {t0} 2n 2n {9*tick-2n} {tper} 23)
vazn caz_m 0 PWL(0 0 {tn} 0 {tn+2n} {-vdd} {tn+12*tick} {-vdd} {tn+12*tick+2n} 0)
raz caz_s c_az 200
* c_cff: closes at tick 1, opens at tick 8 (23 periods); period N: opens at tick 11
vcff ccff_s ccff_m PULSE(0 {vdd} {t0+tick} 2n 2n {7*tick-2n} {tper} 23)
vcffn ccff_m 0 PWL(0 0 {tn+tick} 0 {tn+tick+2n} {vdd} {tn+11*tick} {vdd} {tn+11*tick+2n} 0)
rcff ccff_s c_cff 200
* c_cfr: closed in reset, opens at tick 28 (3.5 us)
vcfr ccfr_s 0 PWL(0 {vdd} 3.5u {vdd} 3.502u 0)
rcfr ccfr_s c_cfr 200
* c_exc: rises at tick 2, falls at tick 10 (23 periods); period N: falls at tick 13
vexc cexc_s cexc_m PULSE(0 {vdd} {t0+2*tick} 2n 2n {8*tick-2n} {tper} 23)
vexcn cexc_m 0 PWL(0 0 {tn+2*tick} 0 {tn+2*tick+2n} {vdd} {tn+13*tick} {vdd} {tn+13*tick+2n} 0)
rexc cexc_s c_exc 200
* c_xrst: closed in reset, opens at tick 26 (3.25 us)
vxrst cxrst_s 0 PWL(0 {vdd} 3.25u {vdd} 3.252u 0)
rxrst cxrst_s c_xrst 200
* S/H: shb also closed for the first 0.1 us (gives B a defined start); then shb closes at tick 11
* of period N-1 and opens at tick 8 of period N
vshb cshb_s 0 PWL(0 {vdd} 0.1u {vdd} 0.102u 0 {tn1+11*tick} 0 {tn1+11*tick+2n} {vdd} {tn+8*tick} {vdd}
+ {tn+8*tick+2n} 0)
rshb cshb_s c_shb 200
* shh: closed (hold) from the start, opens at tick 12 of period N-1, closes at tick 10 of period N
vshh cshh_s 0 PWL(0 {vdd} {tn1+12*tick} {vdd} {tn1+12*tick+2n} 0 {tn+10*tick} 0 {tn+10*tick+2n} {vdd})
rshh cshh_s c_shh 200
* shs: closes at tick 13 of period N-1, opens at tick 9 of period N
vshs cshs_s 0 PWL(0 0 {tn1+13*tick} 0 {tn1+13*tick+2n} {vdd} {tn+9*tick} {vdd} {tn+9*tick+2n} 0)
rshs cshs_s c_shs 200
* trim bits at DVDD, code 32 (t5 = 1, t4..t0 = 0), half step off (c_half = 0)
vt5 t5 0 {dvdd}
vt5b t5_b 0 0
vt4 t4 0 0
vt4b t4_b 0 {dvdd}
vt3 t3 0 0
vt3b t3_b 0 {dvdd}
vt2 t2 0 0
vt2b t2_b 0 {dvdd}
vt1 t1 0 0
vt1b t1_b 0 {dvdd}
vt0 t0 0 0
vt0b t0_b 0 {dvdd}
vhf c_half 0 0
vhfb c_half_b 0 {dvdd}

* ---- copy _p: dC = +100 fF ----
vexc_p vexcp_s 0 1.0
rexc_p vexcp_s vexc_p 100
cexc_p vexcp_c 0 100n
rexce_p vexc_p vexcp_c 1
vr1_p vr1p_s 0 0.5
rr1_p vr1p_s vref1_p 100
cr1_p vr1p_c 0 100n
rr1e_p vref1_p vr1p_c 1
vr2_p vr2p_s 0 1.0
rr2_p vr2p_s vref2_p 100
cr2_p vr2p_c 0 100n
rr2e_p vref2_p vr2p_c 1
iibo_p vdd ibo_p 5u
ribo_p vdd ibo_p 10meg
iibs_p vdd ibs_p 5u
ribs_p vdd ibs_p 10meg
vdc_p dcff_p 0 100
xsens_p exp_p exn_p x_p dcff_p notac_sensor imb=0
xexc_p exp_p exn_p x_p vexc_p vref1_p c_exc c_xrst vdd 0 notac_exc
xtrim_p x_p exp_p exn_p t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b c_half c_half_b dvdd vdd 0
+ notac_trim
xcore_p x_p s_p out_p vref2_p ibo_p c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl_p out_p vref2_p c_az vdd 0 notac_azl
xsh_p out_p vref2_p c_shs c_shb c_shh vout_p vrefout_p ibs_p vdd 0 notac_sh
* the channel's estimated wire loads (X, OUT, VOUT, VREFOUT) and the 5 pF output loads
cest_x_p x_p 0 60f
cest_out_p out_p 0 30f
cest_vout_p vout_p 0 40f
cest_vref_p vrefout_p 0 40f
clv_p vout_p 0 5p
clr_p vrefout_p 0 5p

* ---- copy _n: dC = -100 fF ----
vexc_n vexcn_s 0 1.0
rexc_n vexcn_s vexc_n 100
cexc_n vexcn_c 0 100n
rexce_n vexc_n vexcn_c 1
vr1_n vr1n_s 0 0.5
rr1_n vr1n_s vref1_n 100
cr1_n vr1n_c 0 100n
rr1e_n vref1_n vr1n_c 1
vr2_n vr2n_s 0 1.0
rr2_n vr2n_s vref2_n 100
cr2_n vr2n_c 0 100n
rr2e_n vref2_n vr2n_c 1
iibo_n vdd ibo_n 5u
ribo_n vdd ibo_n 10meg
iibs_n vdd ibs_n 5u
ribs_n vdd ibs_n 10meg
vdc_n dcff_n 0 -100
xsens_n exp_n exn_n x_n dcff_n notac_sensor imb=0
xexc_n exp_n exn_n x_n vexc_n vref1_n c_exc c_xrst vdd 0 notac_exc
xtrim_n x_n exp_n exn_n t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b c_half c_half_b dvdd vdd 0
+ notac_trim
xcore_n x_n s_n out_n vref2_n ibo_n c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl_n out_n vref2_n c_az vdd 0 notac_azl
xsh_n out_n vref2_n c_shs c_shb c_shh vout_n vrefout_n ibs_n vdd 0 notac_sh
cest_x_n x_n 0 60f
cest_out_n out_n 0 30f
cest_vout_n vout_n 0 40f
cest_vref_n vrefout_n 0 40f
clv_n vout_n 0 5p
clr_n vrefout_n 0 5p

.save v(exp_p) v(exn_p) v(x_p) v(s_p) v(xcore_p.p) v(out_p) v(vout_p) v(vrefout_p) v(vexc_p)
+ v(exp_n) v(exn_n) v(x_n) v(s_n) v(xcore_n.p) v(out_n) v(vout_n) v(vrefout_n) v(vexc_n)
.control
tran 1n 55.1u 0 5n
* the sensor's capacitors at +FS (C+ = 1.1 pF on EXP, C- = 0.9 pF on EXN); at -FS swapped
let cpl = 1.1e-12
let cmi = 0.9e-12
* C1 and Cf as the kit's cap_cmim makes them at this corner: cap_carea per um2 (1.5 fF at tt, -10% /
* +10% at the cap corners) plus 40 aF/um of perimeter (temperature coefficients, below 3e-4, left out)
let wu = 11.0e-6
let c1a = 34*(carea*1e12*wu*wu + 4*wu*40e-12)
let cfa = 30*(carea*1e12*wu*wu + 4*wu*40e-12)
* pulse 12 (k = 11): before az opens (tick 0) and before cff opens (tick 8)
let ta = 4u + 11*2u - 1n
let tb = 4u + 11*2u + 8*125n - 1n
meas tran ea_p find v(exp_p) at=$&ta
meas tran eb_p find v(exp_p) at=$&tb
meas tran na_p find v(exn_p) at=$&ta
meas tran nb_p find v(exn_p) at=$&tb
meas tran xa_p find v(x_p) at=$&ta
meas tran xb_p find v(x_p) at=$&tb
meas tran sa_p find v(s_p) at=$&ta
meas tran sb_p find v(s_p) at=$&tb
meas tran pa_p find v(xcore_p.p) at=$&ta
meas tran pb_p find v(xcore_p.p) at=$&tb
meas tran ea_n find v(exp_n) at=$&ta
meas tran eb_n find v(exp_n) at=$&tb
meas tran na_n find v(exn_n) at=$&ta
meas tran nb_n find v(exn_n) at=$&tb
meas tran xa_n find v(x_n) at=$&ta
meas tran xb_n find v(x_n) at=$&tb
meas tran sa_n find v(s_n) at=$&ta
meas tran sb_n find v(s_n) at=$&tb
meas tran pa_n find v(xcore_n.p) at=$&ta
meas tran pb_n find v(xcore_n.p) at=$&tb
meas tran vx_p find v(vexc_p) at=$&ta
* exciter: the steps of EXP (up) and EXN (down)
let dep = eb_p - ea_p
let dnp = na_p - nb_p
let den = eb_n - ea_n
let dnn = na_n - nb_n
let exc_swing_v = (dep + dnp + den + dnn)/4
let vexc_v = vx_p
* charge the sensor puts on X with X held, each copy (the trim's +Cu is common to both)
let qe_p = cpl*dep - cmi*dnp
let qe_n = cmi*den - cpl*dnn
let qe_fc = 1e15*(qe_p - qe_n)/2
* X, S and Cf steps of the two copies
let dx_p = xb_p - xa_p
let dx_n = xb_n - xa_n
let dxs_p = (xb_p - sb_p) - (xa_p - sa_p)
let dxs_n = (xb_n - sb_n) - (xa_n - sa_n)
let dsp_p = (sb_p - pb_p) - (sa_p - pa_p)
let dsp_n = (sb_n - pb_n) - (sa_n - pa_n)
let qc1_fc = 1e15*c1a*(dxs_p - dxs_n)/2
let cx_pf = 1e12*((qe_p - qe_n) - c1a*(dxs_p - dxs_n))/(dx_p - dx_n)
let qcf_fc = 1e15*cfa*(dsp_p - dsp_n)/2
let qs_ratio = qcf_fc/111.1
* the same charge into Cf in pulse 1 (k = 0) and pulse 23 (k = 22)
let tc = 4u - 1n
let td = 4u + 8*125n - 1n
meas tran s1a_p find v(s_p) at=$&tc
meas tran s1b_p find v(s_p) at=$&td
meas tran p1a_p find v(xcore_p.p) at=$&tc
meas tran p1b_p find v(xcore_p.p) at=$&td
meas tran s1a_n find v(s_n) at=$&tc
meas tran s1b_n find v(s_n) at=$&td
meas tran p1a_n find v(xcore_n.p) at=$&tc
meas tran p1b_n find v(xcore_n.p) at=$&td
let qcf1_fc = 1e15*cfa*(((s1b_p - p1b_p) - (s1a_p - p1a_p)) - ((s1b_n - p1b_n) - (s1a_n - p1a_n)))/2
let tc = 4u + 22*2u - 1n
let td = 4u + 22*2u + 8*125n - 1n
meas tran s3a_p find v(s_p) at=$&tc
meas tran s3b_p find v(s_p) at=$&td
meas tran p3a_p find v(xcore_p.p) at=$&tc
meas tran p3b_p find v(xcore_p.p) at=$&td
meas tran s3a_n find v(s_n) at=$&tc
meas tran s3b_n find v(s_n) at=$&td
meas tran p3a_n find v(xcore_n.p) at=$&tc
meas tran p3b_n find v(xcore_n.p) at=$&td
let qcf23_fc = 1e15*cfa*(((s3b_p - p3b_p) - (s3a_p - p3a_p)) - ((s3b_n - p3b_n) - (s3a_n - p3a_n)))/2
let ds_uv = 1e6*((sb_p - sa_p) - (sb_n - sa_n))/2
* pulse 24 (k = 23, stretched, Cs on OUT): tick 0 to the 24th cff opening (tick 11)
let tc = 4u + 23*2u - 1n
let td = 4u + 23*2u + 11*125n - 1n
meas tran s4a_p find v(s_p) at=$&tc
meas tran s4b_p find v(s_p) at=$&td
meas tran p4a_p find v(xcore_p.p) at=$&tc
meas tran p4b_p find v(xcore_p.p) at=$&td
meas tran s4a_n find v(s_n) at=$&tc
meas tran s4b_n find v(s_n) at=$&td
meas tran p4a_n find v(xcore_n.p) at=$&tc
meas tran p4b_n find v(xcore_n.p) at=$&td
let qcf24_fc = 1e15*cfa*(((s4b_p - p4b_p) - (s4a_p - p4a_p)) - ((s4b_n - p4b_n) - (s4a_n - p4a_n)))/2
* the conversion: OUT before the first EXP edge, at the 24th cff opening (tick 11 of period N) and at
* shs opening (tick 9 of period N); held values at 55 us
let tpre = 4u + 2*125n - 1n
let tend = 4u + 23*2u + 11*125n - 1n
let tsmp = 4u + 23*2u + 9*125n - 1n
meas tran o0_p find v(out_p) at=$&tpre
meas tran o0_n find v(out_n) at=$&tpre
meas tran oe_p find v(out_p) at=$&tend
meas tran oe_n find v(out_n) at=$&tend
meas tran os_p find v(out_p) at=$&tsmp
meas tran os_n find v(out_n) at=$&tsmp
let dd_p = v(vout_p) - v(vrefout_p)
let dd_n = v(vout_n) - v(vrefout_n)
meas tran h_p find dd_p at=55u
meas tran h_n find dd_n at=55u
let qcf_mean_fc = 1e15*cfa*((oe_n - o0_n) - (oe_p - o0_p))/2/24
let out_span_v = os_n - os_p
let held_span = h_p - h_n
let ksf_in_place = held_span/out_span_v
let slope_v_per_ff = held_span/200
let span_v = held_span
let c1_pf = 1e12*c1a
let cf_pf = 1e12*cfa
echo "vexc_v = $&vexc_v"
echo "exc_swing_v = $&exc_swing_v"
echo "qe_fc = $&qe_fc"
echo "cx_pf = $&cx_pf"
echo "c1_pf = $&c1_pf"
echo "cf_pf = $&cf_pf"
echo "qc1_fc = $&qc1_fc"
echo "qcf_fc = $&qcf_fc"
echo "ds_uv = $&ds_uv"
echo "qs_ratio = $&qs_ratio"
echo "qcf1_fc = $&qcf1_fc"
echo "qcf23_fc = $&qcf23_fc"
echo "qcf24_fc = $&qcf24_fc"
echo "qcf_mean_fc = $&qcf_mean_fc"
echo "out_span_v = $&out_span_v"
echo "ksf_in_place = $&ksf_in_place"
echo "slope_v_per_ff = $&slope_v_per_ff"
echo "span_v = $&span_v"
.endc
.end
