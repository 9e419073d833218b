* core_tran: notac_core with its real switches (az, cff, cfr), per-pulse settling over a conversion
* Three copies of the core run side by side in one transient, each with its own references and bias:
*   _p: dC = +FS, _z: dC = 0 (charge injection and offset only), _n: dC = -FS.
* Bridge-like source: a 1.0 V square wave with 2 ns edges (EXP timing) through 100 ohm and a plain
* 200 fF capacitor (2*dC at full scale) into X, 4.2 pF from X to ground (Cx). dC = -FS drives the same
* capacitor in antiphase (EXN), dC = 0 has no signal capacitor. X has its DC level from VREF1 through
* 1 Gohm (the channel's xrst holds it in reset; 1 Gohm leaks < 1 fC over the conversion).
* The core is the drawn one under sign-off (its extraction: Cf 30 units of 0.183 pF, 5.50 pF at tt, as in
* the channel), and the channel's 30 fF of OUT wiring.
* Timing: the logic's (rtl/notac_ctrl.sv; design review R3), tick 125 ns, period 16 ticks = 2 us.
* Conversion reset 0..4 us with az and cfr closed, cfr opens at tick 28 (3.5 us). Period k (k = 0..23)
* starts at t0 = 4 us + 2 us*k:
*   periods 1..N-1: az opens at tick 0, cff closes at 1, EXP rises at 2, cff opens at 8, az closes
*                   at 9, EXP falls at 10;
*   period N-1 also: shb closes at tick 11, shh opens at 12, shs closes at 13 (tracking starts);
*   period N (stretched): az opens at 0, cff closes at 1, EXP rises at 2, shb opens at 8, shs at 9,
*                   shh closes at 10, cff opens at 11, az closes at 12, EXP falls at 13.
* Load: the S/H itself (notac_sh with its 5 uA bias and 5 pF on each output, as in the channel), so
* OUT carries Cl alone in pulses 1 to N-1 and Cs from tick 13 of period N-1 until shs opens in
* period N, as the logic presents it (design review R2, R3).
* Controls: ideal PULSE/PWL sources at AVDD level, 2 ns edges, through 200 ohm (a shifter's output);
* the first N-1 periods come from PULSE sources with a count of 23, the stretched period N from a
* PWL source in series with each.
* Figures (OUT and S read 1 ns before the edges named):
*   step_mv       mean per-pulse OUT step at +FS: (OUT at the 24th cff opening (tick 11 of period N)
*                 - OUT before the first EXP edge)/24; negative: a positive charge on S moves OUT down
*   settle_err_uv worst over the 24 pulses of |S at cff opening - S at az opening| (S 1 ns before
*                 each edge: the auto-zeroed level that az freezes, and where the loop left S); pulse
*                 24 includes what the tracking start left on S when az opened
*   out_fs_v      OUT - VREF2 at the 24th cff opening, +FS
*   inject_mv     OUT - VREF2 at the 24th cff opening, dC = 0 (per-pulse injection and offset)
*   step_neg_mv, settle_err_neg_uv, out_fs_neg_v: the same at dC = -FS
*   kick_out_mv   largest excursion of OUT from its level before shs closes (tick 13 of period N-1)
*                 until az opens in period N, worst of the three copies (no row: the row is sh.kick_mv)
.param t0=4u tper=2u tick=125n
* start of period N-1 and of period N (the 23rd and 24th periods)
.param tn1={t0+22*tper} tn={t0+23*tper}
vdd vdd 0 {vdd}
* ---- controls (shared: the core's and the S/H's inverters load them lightly) ----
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
* EXP-timed square wave 0/1.0 V (rises at tick 2, falls at tick 10; tick 13 in period N) and its
* antiphase (EXN)
vexp exp_s exp_m PULSE(0 1.0 {t0+2*tick} 2n 2n {8*tick-2n} {tper} 23)
vexpn exp_m 0 PWL(0 0 {tn+2*tick} 0 {tn+2*tick+2n} 1.0 {tn+13*tick} 1.0 {tn+13*tick+2n} 0)
rexp exp_s exp 100
vexn exn_s exn_m PULSE(1.0 0 {t0+2*tick} 2n 2n {8*tick-2n} {tper} 23)
vexnn exn_m 0 PWL(0 0 {tn+2*tick} 0 {tn+2*tick+2n} -1.0 {tn+13*tick} -1.0 {tn+13*tick+2n} 0)
rexn exn_s exn 100
* S/H controls: shb also closed for the first 0.1 us (gives B a defined start); then
* shb closes at tick 11 of period N-1, opens at tick 8 of period N
vshb cshb_s 0 PWL(0 {vdd} 0.1u {vdd} 0.102u 0 {tn1+11*tick} 0 {tn1+11*tick+2n} {vdd} {tn+8*tick} {vdd}
+ {tn+8*tick+2n} 0)
rshb cshb_s c_shb 200
* shh: closed (hold) from the start, opens at tick 12 of period N-1, closes at tick 10 of period N
vshh cshh_s 0 PWL(0 {vdd} {tn1+12*tick} {vdd} {tn1+12*tick+2n} 0 {tn+10*tick} 0 {tn+10*tick+2n} {vdd})
rshh cshh_s c_shh 200
* shs: closes at tick 13 of period N-1, opens at tick 9 of period N
vshs cshs_s 0 PWL(0 0 {tn1+13*tick} 0 {tn1+13*tick+2n} {vdd} {tn+9*tick} {vdd} {tn+9*tick+2n} 0)
rshs cshs_s c_shs 200

* ---- core _p: dC = +FS ----
vr2p vr2p_s 0 1.0
rr2p vr2p_s vref2_p 100
cr2p vref2_p 0 100n
vr1p vr1p_s 0 0.5
rr1p vr1p_s vref1_p 100
cr1p vref1_p 0 100n
iibp vdd ib_p 5u
ribp vdd ib_p 10meg
csig_p exp x_p 200f
cx_p x_p 0 4.2p
rx_p x_p vref1_p 1g
xcore_p x_p s_p out_p vref2_p ib_p c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl_p out_p vref2_p c_az vdd 0 notac_azl
* estimated wire load: OUT from the core to the S/H input (the channel's)
cest_out_p out_p 0 30f
* the S/H on OUT, with its own 5 uA bias and 5 pF (plus the channel's 40 fF of wiring) on each output
iishp vdd ibsh_p 5u
rishp vdd ibsh_p 10meg
xsh_p out_p vref2_p c_shs c_shb c_shh vout_p vrefout_p ibsh_p vdd 0 notac_sh
clv_p vout_p 0 5.04p
clr_p vrefout_p 0 5.04p

* ---- core _z: dC = 0 ----
vr2z vr2z_s 0 1.0
rr2z vr2z_s vref2_z 100
cr2z vref2_z 0 100n
vr1z vr1z_s 0 0.5
rr1z vr1z_s vref1_z 100
cr1z vref1_z 0 100n
iibz vdd ib_z 5u
ribz vdd ib_z 10meg
cx_z x_z 0 4.2p
rx_z x_z vref1_z 1g
xcore_z x_z s_z out_z vref2_z ib_z c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl_z out_z vref2_z c_az vdd 0 notac_azl
* estimated wire load: OUT from the core to the S/H input (the channel's)
cest_out_z out_z 0 30f
* the S/H on OUT, with its own 5 uA bias and 5 pF (plus the channel's 40 fF of wiring) on each output
iishz vdd ibsh_z 5u
rishz vdd ibsh_z 10meg
xsh_z out_z vref2_z c_shs c_shb c_shh vout_z vrefout_z ibsh_z vdd 0 notac_sh
clv_z vout_z 0 5.04p
clr_z vrefout_z 0 5.04p

* ---- core _n: dC = -FS ----
vr2n vr2n_s 0 1.0
rr2n vr2n_s vref2_n 100
cr2n vref2_n 0 100n
vr1n vr1n_s 0 0.5
rr1n vr1n_s vref1_n 100
cr1n vref1_n 0 100n
iibn vdd ib_n 5u
ribn vdd ib_n 10meg
csig_n exn x_n 200f
cx_n x_n 0 4.2p
rx_n x_n vref1_n 1g
xcore_n x_n s_n out_n vref2_n ib_n c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl_n out_n vref2_n c_az vdd 0 notac_azl
* estimated wire load: OUT from the core to the S/H input (the channel's)
cest_out_n out_n 0 30f
* the S/H on OUT, with its own 5 uA bias and 5 pF (plus the channel's 40 fF of wiring) on each output
iishn vdd ibsh_n 5u
rishn vdd ibsh_n 10meg
xsh_n out_n vref2_n c_shs c_shb c_shh vout_n vrefout_n ibsh_n vdd 0 notac_sh
clv_n vout_n 0 5.04p
clr_n vrefout_n 0 5.04p

.save v(s_p) v(out_p) v(vref2_p) v(s_z) v(out_z) v(vref2_z) v(s_n) v(out_n) v(vref2_n) v(c_az) v(c_cff) v(exp) v(vref1_p) v(vref1_z) v(vref1_n)
+ v(vout_p) v(vrefout_p) v(vout_n) v(vrefout_n) v(c_shs) v(c_shb) v(c_shh)
.control
* Start: the operating point. Where Newton, gmin and source stepping all fail (fast MOS at -40 C:
* the three copies together, doc/design-notes.md), ngspice falls back on a transient from the
* sources switched on, 10 us long by default: one time constant of the references' 100 ohm / 100 nF,
* which left VREF1 and VREF2 at 63% and still rising through the conversion. 150 us is 15 time
* constants (0.1 uV left); the other settings are ngspice's defaults.
optran 1 1 1 100n 150u 0
tran 1n 52.1u 0 5n
* guard: each copy's references at their sources' values when the conversion reset ends (a start
* that left them moving shows as settling error and injection, not as a failed run)
meas tran g2p find v(vref2_p) at=3.999u
meas tran g2z find v(vref2_z) at=3.999u
meas tran g2n find v(vref2_n) at=3.999u
meas tran g1p find v(vref1_p) at=3.999u
meas tran g1z find v(vref1_z) at=3.999u
meas tran g1n find v(vref1_n) at=3.999u
let ref_err_uv = 1e6*max(max(max(abs(g2p - 1.0), abs(g2z - 1.0)), abs(g2n - 1.0)), max(max(abs(g1p - 0.5), abs(g1z - 0.5)), abs(g1n - 0.5)))
echo "reference error at the conversion start: $&ref_err_uv uV"
if ref_err_uv > 10
  echo "ERROR: the references are not settled at the conversion start (operating point)"
  quit 1
end
* loop variables are made in the const plot (they survive plot changes); measures run in tran1
setplot const
let sep = 0
let sen = 0
let k = 0
let ta = 0
let tc = 0
let tpre = 4u + 250n - 1n
* the 24th cff opening is at tick 11 of the stretched period N
let tend = 4u + 23*2u + 11*125n - 1n
* tracking starts at tick 13 of period N-1; az opens at tick 0 of period N
let tks = 4u + 22*2u + 13*125n - 1n
let tke = 4u + 23*2u - 1n
setplot tran1
while const.k < 24
  let const.ta = 4u + const.k*2u - 1n
  let const.tc = 4u + const.k*2u + 1u - 1n
  if const.k = 23
    let const.tc = const.tend
  end
  meas tran sa_p find v(s_p) at=$&const.ta
  meas tran sc_p find v(s_p) at=$&const.tc
  meas tran sa_n find v(s_n) at=$&const.ta
  meas tran sc_n find v(s_n) at=$&const.tc
  let ep = abs(sc_p - sa_p)
  let en = abs(sc_n - sa_n)
  let epu = 1e6*ep
  let enu = 1e6*en
  echo "pulse $&const.k: s_err_p_uv $&epu s_err_n_uv $&enu"
  if ep > const.sep
    let const.sep = ep
  end
  if en > const.sen
    let const.sen = en
  end
  let const.k = const.k + 1
end
meas tran o0_p find v(out_p) at=$&const.tpre
meas tran o0_n find v(out_n) at=$&const.tpre
meas tran o24_p find v(out_p) at=$&const.tend
meas tran o24_z find v(out_z) at=$&const.tend
meas tran o24_n find v(out_n) at=$&const.tend
meas tran r_p find v(vref2_p) at=$&const.tend
meas tran r_z find v(vref2_z) at=$&const.tend
meas tran r_n find v(vref2_n) at=$&const.tend
* kick of the tracking start on OUT, each copy against its level 1 ns before shs closes
let kp = v(out_p)
let kz = v(out_z)
let kn = v(out_n)
meas tran kb_p find v(out_p) at=$&const.tks
meas tran kb_z find v(out_z) at=$&const.tks
meas tran kb_n find v(out_n) at=$&const.tks
meas tran kx_p max kp from=$&const.tks to=$&const.tke
meas tran km_p min kp from=$&const.tks to=$&const.tke
meas tran kx_z max kz from=$&const.tks to=$&const.tke
meas tran km_z min kz from=$&const.tks to=$&const.tke
meas tran kx_n max kn from=$&const.tks to=$&const.tke
meas tran km_n min kn from=$&const.tks to=$&const.tke
let kick_out_mv = 1000*max(max(max(kx_p - kb_p, kb_p - km_p), max(kx_z - kb_z, kb_z - km_z)), max(kx_n - kb_n, kb_n - km_n))
let step_mv = 1000*(o24_p - o0_p)/24
let step_neg_mv = 1000*(o24_n - o0_n)/24
let settle_err_uv = 1e6*const.sep
let settle_err_neg_uv = 1e6*const.sen
let out_fs_v = o24_p - r_p
let out_fs_neg_v = o24_n - r_n
let inject_mv = 1000*(o24_z - r_z)
echo "step_mv = $&step_mv"
echo "settle_err_uv = $&settle_err_uv"
echo "out_fs_v = $&out_fs_v"
echo "inject_mv = $&inject_mv"
echo "step_neg_mv = $&step_neg_mv"
echo "settle_err_neg_uv = $&settle_err_neg_uv"
echo "out_fs_neg_v = $&out_fs_neg_v"
echo "kick_out_mv = $&kick_out_mv"
.endc
.end
