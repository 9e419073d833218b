* notac_core: the charge integrator. notac_ota with C1, Cf, Cl and the az, cff, cfr switches.
* x: bridge common node; s: summing node (OTA - input); out: OTA output; vref2: OTA + input and
* Cf reset level; ib: 5 uA bias into the OTA; c_az, c_cff, c_cfr: controls at AVDD level, high =
* switch closed. p (Cf's free plate) is internal.
* Parameters: c1 = decoupling capacitor X to S, cf = feedback capacitor S to P. Their defaults are
* the drawn core's areas (34 and 30 units of 11.0 um x 11.0 um, layout/notac_core.py), which LVS
* compares; under sign-off every deck simulates the extraction instead.
* Plates: a cap_cmim's bottom plate (MINUS) carries the parasitic to substrate. C1's bottom plate is
* on X: there it only adds to Cx (~4.2 pF already) and lowers Qs by a few per cent, which the span
* budget takes (Cf's 30 units were chosen on the extraction for 1.0 V of span); on S it would add
* to C_S, which raises the sampled OTA noise (q = C_S * v) and lowers the feedback factor. Cf's
* bottom plate is on P, which is driven by OUT (integrate) or VREF2 (reset) and only floats in the auto-zero half, where S returns to the same level so P's
* charge is kept. Cl's bottom plate is on vss.
.subckt notac_core x s out vref2 ib c_az c_cff c_cfr vdd vss c1=6.171p cf=5.445p
* ---- amplifier: + input on VREF2, - input on S ----
XOTA vref2 s out ib vdd vss notac_ota
* ---- capacitors (cap_cmim, 1.5 fF/um2; square plates, side in metres) ----
* C1 = 6.2 pF: top plate (PLUS) on S, bottom plate on X (see above). Layout (layout/notac_core.py):
* 34 units of 0.183 pF (6.231 pF as the kit makes them at tt, perimeter included; F9: at most 6.5 pF).
XC1 s x cap_cmim w={sqrt(c1/1.5e-3)} l={sqrt(c1/1.5e-3)}
* Cf = 5.5 pF, the channel's span (1.0 V at tt on the extracted core, doc/design-notes.md), top plate
* on S, bottom on P. Drawn here as three equal devices; the layout uses 30 units of 0.183 pF from the
* same unit as C1 (5.498 pF at tt), in one 8 x 8 array with C1 and a ring of dummy units.
XCF1 s p cap_cmim w={sqrt(cf/3/1.5e-3)} l={sqrt(cf/3/1.5e-3)}
XCF2 s p cap_cmim w={sqrt(cf/3/1.5e-3)} l={sqrt(cf/3/1.5e-3)}
XCF3 s p cap_cmim w={sqrt(cf/3/1.5e-3)} l={sqrt(cf/3/1.5e-3)}
* Cl = 6 pF on OUT: limits the OTA's noise bandwidth in both halves (the OTA's sampled noise goes
* as kT/(Cl + Cs)); 4 pF left fast_hot at 0.50 mg on the schematic; with 6 pF the drawn core gives
* 0.425 mg at tt (noise bench on the extraction, 2026-12-24) and the loop crosses at 1.98 MHz
* integrating, 1.35 MHz in auto-zero (ota_loop, tt); bottom plate on vss
XCL out vss cap_cmim w=63.2u l=63.2u
* ---- estimated wire/bottom-plate loads (until extracted) ----
* estimated wire/bottom-plate load: C1 bottom plate ~10% of C1, on X
Cest_bp_c1 x vss {0.1*c1}
* estimated wire/bottom-plate load: Cf bottom plate ~10% of Cf, on P
Cest_bp_cf p vss {0.1*cf}
* estimated wire/bottom-plate load: S wiring (pair gate, C1 and Cf top plates, az), ~30 fF
Cest_s s vss 30f
* estimated wire/bottom-plate load: OUT wiring to the S/H and the switches, ~50 fF
Cest_out out vss 50f
* estimated wire/bottom-plate load: P wiring between Cf, cff and cfr, ~20 fF
Cest_p p vss 20f
* estimated wire/bottom-plate load: AZM between the two az TGs and XAZT, ~5 fF
Cest_azm azm vss 5f
* ---- switches (notac_tg, complement from notac_inv) ----
* az: S to OUT, as a T-switch: two TGs in series (S to AZM, AZM to OUT), and AZM held on VREF2 by
* XAZT while az is open. A single TG's own S-to-OUT capacitance (and S's wiring beside OUT's) is a
* feedback capacitor that the auto-zero half empties every period: a leak of C_SO/Cf a pulse toward
* VREF2 (4.5 fF gave 8.1e-4 on the first drawn core; design notes, "The drawn core's leak"). With
* AZM on a fixed level S sees none of OUT through the switch. Each TG small (wn = 0.6u, wp = 1.2u,
* minimum L; ~8 kohm for the pair near 1.0 V settles S against C_S ~3 pF in tens of ns); XAZ1's
* channel charge is injected onto S once a pulse at the same S level every time (S is always at
* VREF2 + Vos when az opens), so it is signal independent.
XAZI c_az az_b vdd vss notac_inv
XAZ1 s azm c_az az_b vdd vss notac_tg wn=0.6u wp=1.2u
XAZ2 azm out c_az az_b vdd vss notac_tg wn=0.6u wp=1.2u
* AZM to VREF2 while az is open (AZM sits near VREF2 + Vos, so an NMOS alone conducts)
XAZT azm az_b vref2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
* cff: P to OUT, in the feedback path while integrating; P swings 0.45..1.55 V. One NMOS (XCFF,
* 4u/0.45u, ~2 kohm at P = 1.55 V: zero at 1/(2 pi R Cf) ~ 15 MHz, far above the loop's UGF) and a
* dummy NMOS on P (XCFD, source and drain on P, gate on cff_b). When cff opens, XCFF leaves part of
* its channel charge, Cox*W*L*(VDD - V_P - Vt(V_P)), and the overlap charge of its gate's fall after
* turn-off on the floating P; both grow with P's level, a leak of the wrong sign (a TG's two halves
* add there, they do not cancel: the first cut's 1u/2u TG gave -2.3e-4 a pulse, design notes, "The
* drawn core's leak"). XCFD turns on an inverter delay later, with P floating, and draws its whole
* channel and its two overlaps from P at the same V_P and the same Vt. XCFF leaves about a third of
* its charge on P (most goes to OUT, the low side), so the dummy that cancels it is 0.7u, not the
* textbook half (2u): on the extraction, core_leak gave 4.3e-4 with 2u, 8.3e-5 with 1u, 1.3e-5 with
* 0.8u and -2.2e-5 with 0.7u at tt; 0.7u also brings the model bench's fit from the signal path, which
* reads about 1e-4 more than idle periods, to 7.4e-5 at tt (design notes, "The drawn core's leak";
* these before the OTA's NMOS boost bias; with it, core_leak 1.4e-6 and the model bench's 8.8e-5 at tt);
* what is left of P's 1.3 fF to OUT in the drawn core is inside these figures.
XCFFI c_cff cff_b vdd vss notac_inv
XCFF p c_cff out vss sg13_hv_nmos w=4u l=0.45u ng=1
XCFD p cff_b p vss sg13_hv_nmos w=0.7u l=0.45u ng=1
* cfr: P to VREF2, in the conversion reset only (4 us to settle): small
XCFRI c_cfr cfr_b vdd vss notac_inv
XCFR p vref2 c_cfr cfr_b vdd vss notac_tg wn=0.6u wp=1.2u
.ends notac_core
