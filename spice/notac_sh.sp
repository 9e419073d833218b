* notac_sh: inverting bottom-plate sample-and-hold with a matched replica (architecture section 1,
* design review F1, F2, F7).
* Signal path: plate T of Cs takes t_in (OUT) through shs, or VREF2 through shh; plate B goes to
* VREF2 through shb and drives the gate of a PMOS source follower. Held:
*   B = VREF2 + (VREF2 - OUT)*k,  VOUT - VREFOUT = k*Gsf*(VREF2 - OUT)   (inverting)
* Replica path: T' on VREF2 through a switch equal to shs (driven by c_shs too) or shh'; B' through
* shb'. Its pedestal (shb' charge, follower Vsg) equals the signal path's, so VOUT - VREFOUT holds
* only the signal. Controls are single AVDD-level signals, active high = switch closed; the
* complements come from notac_inv. Bias: 5 uA into ib, an NMOS diode to vss, mirrored.
* Sequence per conversion: hold = shh closed, shb and shs open. Tracking (auto-zero half of period
* N-1): shh opens, shb closes, shs closes; period N: shb opens 750 ns after the rising edge, shs a
* tick later, then shh closes.
.subckt notac_sh t_in vref2 c_shs c_shb c_shh vout vrefout ib vdd vss

* ---- control complements (one inverter per control, shared by both paths so edges match) ----
xi_shs c_shs shs_b vdd vss notac_inv
xi_shb c_shb shb_b vdd vss notac_inv
xi_shh c_shh shh_b vdd vss notac_inv

* ---- bias: 5 uA in, 10 uA to each follower ----
* NMOS diode for the bench's 5 uA; L = 2 um for matching and output resistance of the mirror
XMNd ib ib vss vss sg13_hv_nmos w=4u l=2u ng=1
* 1:1 mirror: sinks 5 uA from the PMOS diode
XMNm pd ib vss vss sg13_hv_nmos w=4u l=2u ng=1
* PMOS diode, one unit of 20u/4u (Vsg about 0.9 V at tt, 1.0 V at slow_cold)
XMPd pd pd vdd vdd sg13_hv_pmos w=20u l=4u ng=2
* follower current sources, two units each = 10 uA (<= 15 uA budget). W/L = 10 keeps the current
* within 2% down to Vsd = 0.2 V at slow_cold (0.52 V is left there at B = 1.55 V, bench sh);
* L = 4 um: sigma(dVt) 0.5 mV, so the two paths' currents match to about 0.5%
XMPcs fo pd vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XMPcr fr pd vdd vdd sg13_hv_pmos w=40u l=4u ng=4

* ---- signal path ----
* shs: T <-> t_in. T swings 0.4..1.6 V; the NMOS half carries the low end, the PMOS the high end.
* Ron about 2 kohm (estimate): tau < 50 ns; bench sh finds T within 0.0001 mV of OUT when shb opens.
xshs t_in t c_shs shs_b vdd vss notac_tg wn=2u wp=4u
* shh: T <-> VREF2 in hold, same size as shs (T is at VREF2 in hold, F1 and F7)
xshh t vref2 c_shh shh_b vdd vss notac_tg wn=2u wp=4u
* shb: B <-> VREF2. Small: its charge is the only one frozen on B (about 1 fC, 0.2 mV on Cs) and
* it is signal-independent (B is at VREF2 when it opens); the replica's shb' cancels it.
* Ron 3.4 / 3.6 / 3.6 kohm at slow_cold / tt / fast_hot with B and VREF2 at 1.0 V (operating points of
* the switch alone, 1 uA through it): tau = 4 pF * 3.6 kohm = 15 ns, settled long before the 750 ns.
xshb b vref2 c_shb shb_b vdd vss notac_tg wn=0.6u wp=0.6u
* Cs = 4 pF: 51.5 um square MIM (2652 um2 * 1.5 fF/um2 + perimeter). Top plate (PLUS) on B, the
* high-impedance node; the bottom plate, with its parasitic, on T, which is always driven.
XCs b t cap_cmim w=51.5u l=51.5u
* estimated wire/bottom-plate load: MIM bottom plate (Metal5) to substrate, about 5% of Cs
Cest_bp_t t vss 200f
* estimated wire load on B (top-plate routing to the follower gate and shb)
Cest_b b vss 20f
* PMOS follower, body on its source (own n-well: no body effect, Gsf = 0.999 in bench sh).
* 40u/2u: Vsg = 0.93 V at slow_cold at 10 uA (bench sh), output <= B + 0.94 V = 2.54 V; pair
* sigma(dVt) = 4.5 mV*um*sqrt(2)/sqrt(80 um2) = 0.7 mV (20u/1u gave 2.3 mV sigma of pedestal
* over 8 samples, near the V0 budget of 2.7 mV, F3). Gate load on B: Cgs bootstrapped, Cgd small.
XMPf vss b fo fo sg13_hv_pmos w=40u l=2u ng=4
* estimated wire load on the follower output plus its n-well to substrate
Cest_fo fo vss 30f
* series rppd, 1 um x 12 um, about 3.2 kohm: isolates the 5 pF load (and the comparator's
* kickback) from the follower's source
XRo fo vout vss rppd w=1u l=12u
* estimated wire load at the output pin
Cest_vout vout vss 10f

* ---- replica path: identical devices, T' held at VREF2 ----
* shs': matches shs (same size, driven by c_shs), so T' sees the same switch charge and timing
xshsr vref2 tr c_shs shs_b vdd vss notac_tg wn=2u wp=4u
xshhr tr vref2 c_shh shh_b vdd vss notac_tg wn=2u wp=4u
xshbr br vref2 c_shb shb_b vdd vss notac_tg wn=0.6u wp=0.6u
XCsr br tr cap_cmim w=51.5u l=51.5u
* estimated wire/bottom-plate load: as Cest_bp_t
Cest_bp_tr tr vss 200f
* estimated wire load on B': as Cest_b
Cest_br br vss 20f
XMPfr vss br fr fr sg13_hv_pmos w=40u l=2u ng=4
* estimated wire load on the replica follower output plus its n-well: as Cest_fo
Cest_fr fr vss 30f
XRor fr vrefout vss rppd w=1u l=12u
* estimated wire load at the output pin
Cest_vrefout vrefout vss 10f
.ends notac_sh
