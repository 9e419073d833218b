* notac_channel: the NOTAC readout channel, top level.
* Supplies: avdd (3.0-3.6 V, sg13_hv), dvdd (1.08-1.32 V, controls and comp), avss.
* References and bias from outside: vexc (1.0 V), vref1 (0.5 V), vref2 (1.0 V), ib_ota and ib_sh
* (5 uA each, flowing in). Sensor: exp, exn drive the half-bridge, x is its common node.
* Outputs: vout (held, +-0.5 V about vrefout at +-2.5 g, N = 24), vrefout (replica reference), comp
* (1.2 V level). Every control enters at DVDD level as a true/complement pair from the logic's
* output drivers: kit cells on DVDD in the product (architecture section 3); in the channel-level
* decks, DVDD-scaled sources behind 2 kohm (benches/rig.inc), which held the gain deck's values within
* 0.11 mV of the kit cells at tt, 0.07 mV at fast_hot and 0.05 mV at slow_cold (design notes, "The
* channel run's cost").
* One level shifter per control lifts it to AVDD: notac_lsh1 (out only) for the nine controls
* below, whose complement at AVDD no block uses; the trim's seven notac_lsh, whose two outputs
* both drive its switches, sit inside notac_trim.
.subckt notac_channel avdd dvdd avss vexc vref1 vref2 ib_ota ib_sh exp exn x vout vrefout
+ c_exc c_exc_b c_xrst c_xrst_b c_az c_az_b c_cff c_cff_b c_cfr c_cfr_b
+ c_shs c_shs_b c_shb c_shb_b c_shh c_shh_b c_cmp c_cmp_b c_half c_half_b
+ t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b comp

* ---- level shifters, one per control: out at AVDD only (notac_lsh1, 6 MOS against notac_lsh's 8) ----
XLEXC c_exc c_exc_b h_exc dvdd avdd avss notac_lsh1
XLXRST c_xrst c_xrst_b h_xrst dvdd avdd avss notac_lsh1
XLAZ c_az c_az_b h_az dvdd avdd avss notac_lsh1
XLCFF c_cff c_cff_b h_cff dvdd avdd avss notac_lsh1
XLCFR c_cfr c_cfr_b h_cfr dvdd avdd avss notac_lsh1
XLSHS c_shs c_shs_b h_shs dvdd avdd avss notac_lsh1
XLSHB c_shb c_shb_b h_shb dvdd avdd avss notac_lsh1
XLSHH c_shh c_shh_b h_shh dvdd avdd avss notac_lsh1
XLCMP c_cmp c_cmp_b h_cmp dvdd avdd avss notac_lsh1

* ---- block 1: excitation and reference switches (bridge side) ----
XEXC exp exn x vexc vref1 h_exc h_xrst avdd avss notac_exc

* ---- block 3: 6-bit trim array with the search-only half step ----
XTRIM x exp exn t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b c_half c_half_b dvdd avdd avss
+ notac_trim

* ---- block 2: OTA with C1, Cf, Cl and the az, cff, cfr switches ----
* Cf sets the span: Cf = 24*k*Gsf*Qs(FS)/0.5 V (architecture section 1). The drawn core
* (layout/notac_core.py) makes C1 of 34 and Cf of 30 units of 0.183 pF (at most 0.2 pF each,
* architecture section 1): 6.231 and 5.498 pF as the kit makes them at tt. With the extraction's
* wiring, Qs(FS) = 116.0 fC a pulse and k*Gsf = 0.992 in place give 1.0007 V of span (core_span,
* tt). Under sign-off the instance is the core's extraction, which takes no parameters; the
* schematic's defaults are the drawn areas. (The schematic's 5.28 pF with 6.0 pF of C1 read 1.0005 V
* with its estimated wire loads; on the extraction, whose plate loads are smaller, the same units
* read 1.019 V, so the unit grew from 10.83 to 11.0 um: design notes, "The drawn core in the channel".)
XCORE x s out vref2 ib_ota h_az h_cff h_cfr avdd avss notac_core
* the auto-zero load on OUT, switched with az (design review R2; spice/notac_azl.sp)
XAZL out vref2 h_az avdd avss notac_azl

* ---- block 4: bottom-plate sample-and-hold with replica reference ----
XSH out vref2 h_shs h_shb h_shh vout vrefout ib_sh avdd avss notac_sh

* ---- block 5: StrongARM comparator, decision at DVDD level ----
XCMP vout vrefout h_cmp comp dvdd avdd avss notac_comp

* ---- estimated wire loads of the top-level nets (until extracted) ----
* estimated wire load: X runs from the pad to exc, trim and C1 (~300 um of Metal2)
Cest_x x avss 60f
* estimated wire load: OUT from the core to the S/H input (~150 um)
Cest_out out avss 30f
* estimated wire load: VOUT and VREFOUT to the comparator and the pads (~200 um each)
Cest_vout vout avss 40f
Cest_vrefout vrefout avss 40f
* estimated wire load: each shifted control line to its block (~150 um)
Cest_h_exc h_exc avss 30f
Cest_h_az h_az avss 30f
Cest_h_cff h_cff avss 30f
Cest_h_cfr h_cfr avss 30f
Cest_h_xrst h_xrst avss 30f
Cest_h_shs h_shs avss 30f
Cest_h_shb h_shb avss 30f
Cest_h_shh h_shh avss 30f
Cest_h_cmp h_cmp avss 30f
* estimated wire load: each control input from the logic's output drivers to its shifter, a long net
* from the digital block (about 100 um of Metal2 at 0.2 fF/um). Without it the channel run at
* fast_hot, imb +50 fF, stopped on 'timestep too small' 1.7 ns after a control edge, in a Newton
* iterate that put the exciter's kit-cell output at 4 V; with it that run reached its end
* (doc/design-notes.md)
Cest_in_c_exc c_exc avss 20f
Cest_in_c_exc_b c_exc_b avss 20f
Cest_in_c_xrst c_xrst avss 20f
Cest_in_c_xrst_b c_xrst_b avss 20f
Cest_in_c_az c_az avss 20f
Cest_in_c_az_b c_az_b avss 20f
Cest_in_c_cff c_cff avss 20f
Cest_in_c_cff_b c_cff_b avss 20f
Cest_in_c_cfr c_cfr avss 20f
Cest_in_c_cfr_b c_cfr_b avss 20f
Cest_in_c_shs c_shs avss 20f
Cest_in_c_shs_b c_shs_b avss 20f
Cest_in_c_shb c_shb avss 20f
Cest_in_c_shb_b c_shb_b avss 20f
Cest_in_c_shh c_shh avss 20f
Cest_in_c_shh_b c_shh_b avss 20f
Cest_in_c_cmp c_cmp avss 20f
Cest_in_c_cmp_b c_cmp_b avss 20f
Cest_in_c_half c_half avss 20f
Cest_in_c_half_b c_half_b avss 20f
Cest_in_t0 t0 avss 20f
Cest_in_t0_b t0_b avss 20f
Cest_in_t1 t1 avss 20f
Cest_in_t1_b t1_b avss 20f
Cest_in_t2 t2 avss 20f
Cest_in_t2_b t2_b avss 20f
Cest_in_t3 t3 avss 20f
Cest_in_t3_b t3_b avss 20f
Cest_in_t4 t4 avss 20f
Cest_in_t4_b t4_b avss 20f
Cest_in_t5 t5 avss 20f
Cest_in_t5_b t5_b avss 20f
.ends notac_channel
