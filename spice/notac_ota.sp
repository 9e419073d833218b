* notac_ota: PMOS-input folded-cascode OTA, sg13_hv, single-ended output, with a gain-boosted
* (regulated) NMOS cascode on the output side.
* inp: + input (VREF2 in the core), inn: - input (summing node S), out: output.
* ib: bench bias current (5 uA) flows INTO ib; an NMOS diode sinks it and all bias is mirrored from it.
* No self-biasing, no start-up circuit. Budget at tt: 56.25 uA from vdd, 2 x 22.5 uA of it in the
* fold (+5 uA bench current into ib).
* Currents: tail 20 uA, fold sinks 22.5 uA each (more than the tail: a fully steered tail never
* exceeds a sink, so no fold node is pulled up, and each fold branch keeps at least 2.5 uA when OUT
* jumps 0.5 V at cff and az closing, so no cascode or mirror node is cut off and left floating),
* output branches 12.5 uA each, boost 2 x 2.5 uA, two 2.5 uA bias branches and one 1.25 uA (Vcn).
* (With the tail equal to the sinks the mirror side went dead in every slew and came back with a
* jump, where a channel transient stopped on 'timestep too small': doc/design-notes.md.)
* Noise: the sinks' noise enters as gm_sink/gm_pair, so the sinks are long and narrow (low gm/Id).
* Unit devices: NMOS 14u/8u (one finger) carries 2.5 uA; PMOS 2u/2u carries 2.5 uA; every mirror
* is a whole number of such fingers.
* Output on the inn side of the fold: S up -> OUT down (inverting integrator).
* Swing: the output cascode XMN4 is regulated by a two-stage boost loop (PMOS follower XMBF +
* NMOS common source XMBA) that holds its source f2 at Vgs(XMBA) - Vsg(XMBF): 0.21/0.26/0.30 V at
* slow_cold/tt/fast_hot, 0.04..0.10 V above the sinks' Vdsat (both in strong inversion, so their
* thresholds track; the long XMBA's Vov grows when hot, as the sinks' Vdsat does). At OUT = 0.4 V
* XMN4 is near triode; the boost gain keeps the output resistance: >= 93 dB down to 0.4 V.
* f2 - 0 must stay positive by design: at f2 = 0, Vsg(XMBF) must not turn XMBA on (else a
* second stable state with XMN4 off); a weak-inversion follower did exactly that.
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
* long narrow diode, Vcn = Vgs(casc) + ~0.25 V above the sink f1
XMPC cn pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMNC cn cn vss vss sg13_hv_nmos w=0.65u l=2u ng=1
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
* 22.5 uA each = 9 unit fingers of 14u/8u (W/L = 1.75 a finger): moderate inversion, low gm/Id
* (their noise adds gm_sink/gm_pair), Vdsat ~0.17-0.21 V (held above it by the boost), high ro
XMN1 f1 ib vss vss sg13_hv_nmos w=126u l=8u ng=9
XMN2 f2 ib vss vss sg13_hv_nmos w=126u l=8u ng=9
* ---- NMOS cascodes ----
* 12.5 uA, wide (W/L = 60): weak inversion, Vdsat ~0.12 V for the low output swing; L = 2u for gm*ro
XMN3 m1 cn f1 vss sg13_hv_nmos w=120u l=2u ng=8
XMN4 out cnb f2 vss sg13_hv_nmos w=120u l=2u ng=8
* ---- boost amplifier of XMN4 (output cnb, XMN4's gate) ----
* level shift up: PMOS source follower from f2, 2.5 uA from a PMOS unit; W/L = 1 like the pb
* diode (strong inversion, tracks it over corners); body on its source (own n-well): no body effect
XMBFS ls pb vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XMBF ls f2 vss ls sg13_hv_pmos w=2u l=2u ng=1
* common source NMOS: long and narrow (W/L = 0.11, strong inversion), Vgs = Vsg(XMBF) + f2 sets
* f2 (L = 5u gave f2 0.18 V at cold, 6u 0.34 V at hot); small gate, so ls is fast
XMBA cnb ls vss vss sg13_hv_nmos w=0.6u l=5.5u ng=1
* its load: 2.5 uA from a PMOS unit (L = 2u for ro)
XMBL cnb pb vdd vdd sg13_hv_pmos w=2u l=2u ng=1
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
