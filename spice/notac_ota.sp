* notac_ota: PMOS-input folded-cascode OTA, sg13_hv, single-ended output, with a gain-boosted
* (regulated) NMOS cascode on the output side.
* inp: + input (VREF2 in the core), inn: - input (summing node S), out: output.
* ib: bench bias current (5 uA) flows INTO ib; an NMOS diode sinks it and all bias is mirrored from it.
* No self-biasing, no start-up circuit. Budget at tt: 53 uA from vdd by the mirror ratios (55.1 uA in
* ota_dc at tt), 2 x 22.5 uA of it in the fold sinks (+5 uA bench current into ib).
* Currents: tail 20 uA, fold sinks 22.5 uA (XMN1, and XMN2 with XMN2B's 0.625 uA for the boost
* level shift), more than the tail (a fully steered tail never exceeds a sink, so no fold node is
* pulled up, and each fold branch keeps at least 2.5 uA when OUT jumps 0.5 V at cff and az closing,
* so no cascode or mirror node is cut off and left floating), output branches 12.5 uA each, boost
* 0.625 + 1.25 uA, two 2.5 uA bias branches and one 1.25 uA (Vcn).
* (With the tail equal to the sinks the mirror side went dead in every slew and came back with a
* jump, where a channel transient stopped on 'timestep too small': doc/design-notes.md.)
* Noise: the sinks' noise enters as gm_sink/gm_pair, so the sinks are long and narrow (low gm/Id).
* Unit devices: NMOS 14u/8u (one finger) carries 2.5 uA; PMOS 2u/2u carries 2.5 uA; every mirror
* is a whole number of such fingers.
* Output on the inn side of the fold: S up -> OUT down (inverting integrator).
* Swing: the output cascode XMN4 is regulated by a two-stage boost loop (NMOS diode level shift
* XMBF + NMOS common source XMBA) that holds its source f2 at Vgs(XMBA) - Vgs(XMBF). Both are NMOS
* at the sinks' length: XMBF at the sinks' current density, XMBA at 6.4 times that density, so f2
* is a difference of two NMOS overdrives and follows the sinks' Vdsat at every MOS corner, skewed
* ones included: f2 - Vdsat(XMN2) = 0.039..0.047 V over tt, ss, ff, sf and fs, -40 and 85 C, AVDD
* 3.0 and 3.6 V (f2 0.202..0.256 V; operating points of this cell alone with OUT servoed to 0.4 V,
* scratch runs, doc/notes-ota.md). (The first boost bias, a PMOS follower against an NMOS, gave
* f2 = Vgs(N) - Vsg(P): 0.146 V at mos_fs, -40 C, with XMN2 in triode, and 0.363 V at mos_sf,
* 85 C, with XMN4 in triode and 75.4 dB of gain.)
* At OUT = 0.4 V XMN4 sits at its Vdsat at 85 C; the boost gain keeps the output resistance.
* f2 - 0 must stay positive by design: at f2 = 0, Vgs(XMBF) at XMBF's density is below the Vgs that
* XMBA needs for its load's 1.25 uA, so cnb rises and XMN4 turns on (no second stable state with
* XMN4 off); a weak-inversion follower made exactly that second state in an earlier cut.
* Shown by the boost_loop bench (loop gain, Tian at XMN4's gates in the drawn core) and
* benches/ota_start.sp (power-up from zero comes up with XMN4 on) (design review R7).
* The input-side cascode XMN3 drives the low-impedance mirror diode and needs no boost; its gate
* is a plain bias cn (sharing cnb with it was tried: gain fell to 61 dB, see doc/notes-ota.md).
.subckt notac_ota inp inn out ib vdd vss
* ---- bias ----
* ib diode: 2 unit fingers for 5 uA; L = 8u long for ro, mirror accuracy and low 1/f and thermal noise
XMNB ib ib vss vss sg13_hv_nmos w=28u l=8u ng=2
* 2.5 uA sink for the PMOS reference diode (1 unit)
XMNR pb ib vss vss sg13_hv_nmos w=14u l=8u ng=1
* PMOS reference diode, 2.5 uA, W/L = 1 (strong inversion: the tail's gm, hence its noise, stays low)
XMPR pb pb vdd vdd sg13_hv_pmos w=2u l=2u ng=1
* PMOS cascode bias: 2.5 uA sunk by an NMOS unit from a long narrow PMOS diode, vdd - Vcp = Vsg(casc) + ~0.4 V
XMNP cp ib vss vss sg13_hv_nmos w=14u l=8u ng=1
XMPP cp cp vdd vdd sg13_hv_pmos w=1u l=5u ng=1
* NMOS cascode bias (input side only): 1.25 uA from a half-strength PMOS unit (L = 4u) into a
* long narrow diode: f1 = Vgs(XMNC) - Vgs(XMN3), a difference of NMOS overdrives, 0.10..0.13 V above
* XMN1's Vdsat at every MOS corner (0.103 V at ss, -40 C; L = 2u left f1 0.02 V below it)
XMPC cn pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMNC cn cn vss vss sg13_hv_nmos w=0.65u l=4u ng=1
* cn moves ~50-100 mV in a slew (XMN3's gate follows f1) and recovers in ~0.1 us; decoupling
* and stiffening it were tried and left the settling rows no better (design review R5, doc/design-notes.md)
* ---- tail ----
* tail 20 uA = 8 x the reference unit (same 2u/2u fingers), 2.5 uA below the sinks (see the
* currents above); L = 2u for ro (CMRR) and low noise
XMPT tail pb vdd vdd sg13_hv_pmos w=16u l=2u ng=8
* ---- input pair ----
* PMOS pair, 10 uA each, W/L = 333 in weak inversion (gm/Id ~ 19, gm ~ 0.19 mS) for low
* white noise and bandwidth; L = 0.6u keeps Cgs (added to C_S) small; 1/f is removed by the auto-zero.
* Body on the common source (own n-well): no body effect, more headroom at 3.0 V.
XMP1 f1 inp tail tail sg13_hv_pmos w=200u l=0.6u ng=20
XMP2 f2 inn tail tail sg13_hv_pmos w=200u l=0.6u ng=20
* ---- fold sinks ----
* unit fingers of 14u/8u (W/L = 1.75 a finger) at 2.5 uA each: moderate inversion, low gm/Id
* (their noise adds gm_sink/gm_pair), Vdsat 0.16..0.21 V (f1 held above it by Vcn, f2 by the boost)
* XMN1: 22.5 uA = 9 fingers (pair 10 uA + input cascode 12.5 uA)
XMN1 f1 ib vss vss sg13_hv_nmos w=126u l=8u ng=9
* XMN2: 22.5 uA = 9 fingers (pair 10 uA + output cascode 12.5 uA), as XMN1
XMN2 f2 ib vss vss sg13_hv_nmos w=126u l=8u ng=9
* XMN2B: a quarter finger beside XMN2 for the boost level shift's 0.625 uA (XMBF, below)
XMN2B f2 ib vss vss sg13_hv_nmos w=3.5u l=8u ng=1
* ---- NMOS cascodes ----
* 12.5 uA, wide (W/L = 60): weak inversion, Vdsat ~0.12 V for the low output swing; L = 2u for gm*ro
XMN3 m1 cn f1 vss sg13_hv_nmos w=120u l=2u ng=8
XMN4 out cnb f2 vss sg13_hv_nmos w=120u l=2u ng=8
* ---- boost amplifier of XMN4 (output cnb, XMN4's gate) ----
* level shift up: 0.625 uA from a quarter-strength PMOS unit (1u/4u: W/2 and 2L of the pb diode;
* 0.623..0.633 uA over the MOS corners) through an NMOS diode into f2, ls = f2 + Vgs(XMBF); XMBF is
* a quarter of a sink finger (3.5u/8u, the sinks' density: its overdrive is theirs); its current
* returns through XMN2B. A quarter of the unit current keeps XMBFS's noise current, which flows
* through XMBF into f2 as a sink's does, at a quarter of a unit's (with 2.5 uA and a tenth XMN2
* finger the noise bench rose 2.1% at fast_hot)
XMBFS ls pb vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMBF ls ls f2 vss sg13_hv_nmos w=3.5u l=8u ng=1
* common source NMOS at the sinks' length, W/L = 0.1375 at 1.25 uA (6.4 times the sinks' density):
* Vgs(XMBA) - Vgs(XMBF) = f2 sits 0.039..0.047 V above XMN2's Vdsat (at that density W = 1.0u gave
* 0.058..0.069 V; at 2.5 uA, W = 2.2u gave 0.044..0.051 V, 2.4u 0.029..0.033 V, 2.8u 0.000..0.008 V)
XMBA cnb ls vss vss sg13_hv_nmos w=1.1u l=8u ng=1
* its load: 1.25 uA from a half-strength PMOS unit (L = 4u, as XMPC). Half the current halves XMBA's
* gm at the same density and doubles ro (same boost gain): at 2.5 uA the boost loop's unity gain
* rose to 5.4 MHz and its phase margin fell to 67 deg (boost_loop, tt, drawn core)
XMBL cnb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* ---- PMOS cascode mirror load (low-voltage cascode) ----
* sources 12.5 uA, W/L = 4, L = 2u: strong inversion keeps their noise (gm) low, long L for ro
XMP3 t1 m1 vdd vdd sg13_hv_pmos w=8u l=2u ng=2
XMP4 t2 m1 vdd vdd sg13_hv_pmos w=8u l=2u ng=2
* cascodes 12.5 uA, W/L = 10, L = 1u for gm*ro; gate at Vcp
XMP5 m1 cp t1 vdd sg13_hv_pmos w=10u l=1u ng=2
XMP6 out cp t2 vdd sg13_hv_pmos w=10u l=1u ng=2
* ---- estimated wire loads of the internal nodes (until extracted) ----
* (The fold, mirror and bias nodes have their own wiring in any layout; the schematic had none.)
* estimated wire load: tail, the common source of the 2 x 200 um pair (~100 um of Metal1/2)
Cest_tail tail vss 30f
* estimated wire load: fold nodes f1, f2 (pair drains, sinks, cascode sources; ~100 um each)
Cest_f1 f1 vss 30f
Cest_f2 f2 vss 30f
* estimated wire load: mirror gate line m1 (XMP3, XMP4 gates, XMP5 and XMN3 drains)
Cest_m1 m1 vss 15f
* estimated wire load: the PMOS cascode sources t1, t2 (short links)
Cest_t1 t1 vss 5f
Cest_t2 t2 vss 5f
* estimated wire load: bias lines ib, pb, cp, cn, and the boost nodes ls, cnb
Cest_ib ib vss 10f
Cest_pb pb vss 10f
Cest_cp cp vss 10f
Cest_cn cn vss 10f
Cest_ls ls vss 5f
Cest_cnb cnb vss 5f
.ends notac_ota
