* ota_start: cold power-up of notac_ota in notac_core: the boost loop comes up in its intended state (design review R7)
* notac_core (under sign-off its extraction: C1 34 and Cf 30 units of 0.183 pF, Cl 6 pF, real switches)
* with 4 pF on OUT for Cs.
* Power-up from zero, as benches/rig.inc does for the channel: AVDD, VREF2 (1.0 V), VREF1 (0.5 V),
* the 5 uA bias current and the switch controls ramp from 0 together in 10 us; the operating point
* at t = 0 is the trivial one (every source at 0); no .ic, .nodeset or uic helps any node.
* The core powers up as the logic's conversion reset holds it: az and cfr closed, cff open (unity-gain
* auto-zero, OUT = S near VREF2). At 100 us (the references' 100 ohm / 100 nF have settled
* to 0.1 mV) cfr opens, at 101 us az opens and 125 ns later cff closes
* (integrating through Cf). X is driven (through 100 ohm) by a source at VREF1's level that steps
* +80 mV at 103 us and -160 mV at 108 us: OUT must step by -C1/Cf times each.
* Intended state of the boost loop: XMN4 on with f2 held at Vgs(XMBA) - Vgs(XMBF), 0.04..0.05 V above
* the sinks' Vdsat, 0.205..0.258 V over the MOS corners (doc/notes-ota.md); the second stable state named in spice/notac_ota.sp has XMN4 off
* (f2 = 0, cnb = 0), and a railed boost (cnb near AVDD) has XMN4 in triode.
* Figures (read 1 ns before the named edges and at the end):
*   f2_az_v, cnb_az_v, out_az_mv  f2, cnb and OUT - VREF2 at 99.999 us (auto-zero)
*   out_12us_mv                   OUT - VREF2 at 12 us (2 us after the ramp ends)
*   f2_int_v, cnb_int_v           f2 and cnb at 112.999 us (integrating, after both steps)
*   step_ratio_pos, step_ratio_neg  each OUT step over -C1/Cf times the X step (1 when OUT follows)
*   start_ok                      1 if f2 in 0.12..0.45 V, cnb - f2 in 0.4..1.5 V and |OUT - VREF2| < 20 mV
*                                 in auto-zero, f2 and cnb in the same windows while integrating, and
*                                 both step ratios within 0.95..1.05; else 0
.param tramp=10u
* ---- supply, references and bias, ramped together from 0 ----
vdd vdd 0 PWL(0 0 {tramp} {vdd})
* references through 100 ohm with 100 nF (1 ohm series), as in benches/rig.inc
vr2s vref2_s 0 PWL(0 0 {tramp} 1.0)
rr2 vref2_s vref2 100
cr2 vref2_c 0 100n
rr2e vref2 vref2_c 1
* X's drive: VREF1's level (ramped with the supplies), then +80 mV at 103 us and -160 mV at 108 us
vxs x_s 0 PWL(0 0 {tramp} 0.5 103u 0.5 103.002u 0.58 108u 0.58 108.002u 0.42)
rx x_s x 100
* bias current 5 uA from AVDD into ib, 10 Mohm in parallel
iib vdd ib PWL(0 0 {tramp} 5u)
rib vdd ib 10meg
* ---- switch controls at AVDD level (high = closed), ramped with AVDD, 2 ns edges, 200 ohm ----
* az: closed through the ramp, opens at 101 us
vaz caz_s 0 PWL(0 0 {tramp} {vdd} 101u {vdd} 101.002u 0)
raz caz_s c_az 200
* cfr: closed through the ramp, opens at 100 us
vcfr ccfr_s 0 PWL(0 0 {tramp} {vdd} 100u {vdd} 100.002u 0)
rcfr ccfr_s c_cfr 200
* cff: open, closes at 101.125 us
vcff ccff_s 0 PWL(0 0 101.125u 0 101.127u {vdd})
rcff ccff_s c_cff 200
* ---- the core ----
xcore x s out vref2 ib c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl out vref2 c_az vdd 0 notac_azl
* Cs (the S/H input) on OUT
ccs out 0 4p
.save v(out) v(s) v(vref2) v(x) v(vdd) v(xcore.xota_f2) v(xcore.xota_cnb) v(xcore.xota_ls) v(xcore.xota_cn)
.control
tran 2n 113u 0 10n
meas tran o12 find v(out) at=12u
meas tran r12 find v(vref2) at=12u
meas tran f2a find v(xcore.xota_f2) at=99.999u
meas tran cnba find v(xcore.xota_cnb) at=99.999u
meas tran oa find v(out) at=99.999u
meas tran ra find v(vref2) at=99.999u
meas tran o1 find v(out) at=102.999u
meas tran o2 find v(out) at=107.999u
meas tran o3 find v(out) at=112.999u
meas tran f2i find v(xcore.xota_f2) at=112.999u
meas tran cnbi find v(xcore.xota_cnb) at=112.999u
let out_12us_mv = 1000*(o12 - r12)
let out_az_mv = 1000*(oa - ra)
let f2_az_v = f2a
let cnb_az_v = cnba
let f2_int_v = f2i
let cnb_int_v = cnbi
* expected OUT steps: -C1/Cf times the X steps (+0.08 V, then -0.16 V); C1/Cf = 34/30 units
let g = -34/30
let step_ratio_pos = (o2 - o1)/(g*0.08)
let step_ratio_neg = (o3 - o2)/(g*(-0.16))
let ok = 1
if f2_az_v < 0.12 | f2_az_v > 0.45
  let ok = 0
end
if (cnb_az_v - f2_az_v) < 0.4 | (cnb_az_v - f2_az_v) > 1.5
  let ok = 0
end
if abs(out_az_mv) > 20
  let ok = 0
end
if f2_int_v < 0.12 | f2_int_v > 0.45
  let ok = 0
end
if (cnb_int_v - f2_int_v) < 0.4 | (cnb_int_v - f2_int_v) > 1.5
  let ok = 0
end
if abs(step_ratio_pos - 1) > 0.05 | abs(step_ratio_neg - 1) > 0.05
  let ok = 0
end
let start_ok = ok
echo "out_12us_mv = $&out_12us_mv"
echo "out_az_mv = $&out_az_mv"
echo "f2_az_v = $&f2_az_v"
echo "cnb_az_v = $&cnb_az_v"
echo "f2_int_v = $&f2_int_v"
echo "cnb_int_v = $&cnb_int_v"
echo "step_ratio_pos = $&step_ratio_pos"
echo "step_ratio_neg = $&step_ratio_neg"
echo "start_ok = $&start_ok"
.endc
.end
