* notac_exc: bridge excitation switches and the X reset switch (block 1, bridge side).
* c_exc high: EXP on VEXC, EXN on AVSS; c_exc low: EXP on AVSS, EXN on VEXC.
* c_xrst high: X tied to VREF1 (conversion reset only).
* Controls are single AVDD-level signals, active high; complements are made here.
*
* Non-overlap: c_exc goes through a break-before-make phase generator (hv logic on AVDD, no
* feedback loop), so the switches to VEXC and to AVSS on one node are never on together (no
* crowbar from VEXC to AVSS). p1 = c_exc phase, p2 = its complement phase (benches/exc.sp gap_ns).
*
* Switch sizes (on-resistance from run ron, schematic, see doc/notes-exc.md):
*   to VEXC (1.0 V): notac_tg wn=4u wp=4u: 0.50 k at tt, 0.48 k slow_cold, 0.51 k fast_hot
*     (the NMOS has Vgs = AVDD - 1 V and carries most of it; the PMOS has only 1.0 V of |Vgs|).
*   to AVSS: notac_tg wn=4u wp=1u: 0.35 k tt, 0.31 k slow_cold, 0.38 k fast_hot (the NMOS has
*     Vgs = AVDD; the PMOS is kept minimal: near 0 V it does not conduct).
*   xrst: notac_tg wn=0.5u wp=1u: 3.5 k tt, 3.1 k slow_cold, 3.6 k fast_hot at 0.5 V.
*   EXP and EXN each see C+ or C- (about 1.1 pF) plus the trim plates (up to 0.13 pF), the
*     switch junctions and their 5 pF decoupling capacitor: tau about 3 ns (0.5 k x 6.2 pF),
*     well within the 750 ns from the edge to the sample (benches/exc.sp settle_ns).
* Noise: the switches' thermal noise is sampled on X as kT/C through the bridge caps; it does
*   not depend on the on-resistance (which only sets its bandwidth, here >> the OTA's).
*   Hand estimate (doc/notes-exc.md): about 0.075 fC rms a pulse at S at 27 C.
.subckt notac_exc exp exn x vexc vref1 c_exc c_xrst vdd vss
* ---- break-before-make phase generator (hv devices, AVDD), no feedback loop ----
* A phase turns on only when its control level and a delayed copy of it agree, and turns off at
* once when the control leaves it: p1 = NOR(cb, cbd), p2 = NOR(c_exc, cd), where cd and cbd are
* c_exc and cb through a delay line of four notac_inv, each loaded with a 25 fF MIM (about 0.25 ns
* a stage, sharp edges). So the VEXC and AVSS switches of one node are never on together (no
* crowbar from VEXC to AVSS), and there is no latch to start up in an unknown state. (A
* cross-coupled NOR pair with delayed feedback, the first cut, stopped the channel transient on
* 'timestep too small' at its first edge; the second cut's long-channel delay inverters, 0.4u/6u,
* made 1 to 2 ns edges, and stopped channel runs were seen at EXP edges: doc/design-notes.md.)
* cb = not c_exc
xi_cb c_exc cb vdd vss notac_inv
* delay line of c_exc: cd1..cd3, cd (four inversions: cd follows c_exc)
xi_d1 c_exc cd1 vdd vss notac_inv
xi_d2 cd1 cd2 vdd vss notac_inv
xi_d3 cd2 cd3 vdd vss notac_inv
xi_d4 cd3 cd vdd vss notac_inv
* delay line of cb: cbd1..cbd3, cbd
xi_e1 cb cbd1 vdd vss notac_inv
xi_e2 cbd1 cbd2 vdd vss notac_inv
xi_e3 cbd2 cbd3 vdd vss notac_inv
xi_e4 cbd3 cbd vdd vss notac_inv
* the delay loads: 25 fF MIMs (4.1 um square, 1.5 fF/um2 plus perimeter), top plate on the line
XCD1 cd1 vss cap_cmim w=4.1u l=4.1u
XCD2 cd2 vss cap_cmim w=4.1u l=4.1u
XCD3 cd3 vss cap_cmim w=4.1u l=4.1u
XCD4 cd vss cap_cmim w=4.1u l=4.1u
XCE1 cbd1 vss cap_cmim w=4.1u l=4.1u
XCE2 cbd2 vss cap_cmim w=4.1u l=4.1u
XCE3 cbd3 vss cap_cmim w=4.1u l=4.1u
XCE4 cbd vss cap_cmim w=4.1u l=4.1u
* p1 = NOR(cb, cbd): EXP->VEXC, EXN->AVSS phase. NMOS 1u pull p1 down fast (break); PMOS stack 3u
XN1a p1 cb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XN1b p1 cbd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XP1a p1x cb vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1
XP1b p1 cbd p1x vdd sg13_hv_pmos w=3u l=0.4u ng=1
* p2 = NOR(c_exc, cd): EXP->AVSS, EXN->VEXC phase
XN2a p2 c_exc vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XN2b p2 cd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XP2a p2x c_exc vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1
XP2b p2 cd p2x vdd sg13_hv_pmos w=3u l=0.4u ng=1
* complements for the TG PMOS gates (fast, notac_inv)
xi_p1b p1 p1b vdd vss notac_inv
xi_p2b p2 p2b vdd vss notac_inv
* ---- excitation switches ----
* EXP to VEXC in p1, EXN to AVSS in p1
xs_pv exp vexc p1 p1b vdd vss notac_tg wn=4u wp=4u
xs_ns exn vss p1 p1b vdd vss notac_tg wn=4u wp=1u
* EXP to AVSS in p2, EXN to VEXC in p2
xs_ps exp vss p2 p2b vdd vss notac_tg wn=4u wp=1u
xs_nv exn vexc p2 p2b vdd vss notac_tg wn=4u wp=4u
* ---- X reset to VREF1 ----
* small: X (about 4.2 pF) settles in a few ns against the 4 us reset; a small switch injects
* little charge when it opens, and that charge stays frozen on X for the whole conversion,
* where it cancels between the halves.
xi_xb c_xrst xrstb vdd vss notac_inv
xs_x x vref1 c_xrst xrstb vdd vss notac_tg wn=0.5u wp=1u
* estimated wire loads
* the phase generator's nodes, and the NOR stacks' middle nodes p1x, p2x (which float while their
* upper PMOS is off: no capacitance of their own otherwise)
Cest_cb cb vss 3f
Cest_p1 p1 vss 5f
Cest_p2 p2 vss 5f
Cest_p1x p1x vss 2f
Cest_p2x p2x vss 2f
Cest_p1b p1b vss 5f
Cest_p2b p2b vss 5f
Cest_xrstb xrstb vss 3f
Cest_exp exp vss 20f
Cest_exn exn vss 20f
* ---- decoupling of EXP and EXN (design review R2) ----
* The switches' thermal noise on EXP reaches X through C+ (and on EXN through C-): the charge it
* leaves there goes as sqrt(kT*Cser) with Cser = C+ in series with the rest of X (about 0.8 pF);
* a capacitor CD from the node to vss divides it by sqrt(1 + CD/Cser): 5 pF cuts the excitation
* term to 0.37 of itself (noise bench). VEXC then delivers 6.2 pF x 1 V an edge (6 uA at 500 kHz,
* 0.6 mV across the reference's 100 ohm: a fixed gain, the same at every edge). 57.7 um square
* (4.99 pF as the kit makes it at tt, 1.5 fF/um2 and 40 aF/um), bottom plate on vss.
XCDP exp vss cap_cmim w=57.7u l=57.7u
XCDN exn vss cap_cmim w=57.7u l=57.7u
Cest_x x vss 10f
.ends notac_exc
