# notac_ota / notac_core: design notes and failures (first cut, schematic)

Figures below are from the schematic, run with `signoff sim` on a scratch configuration that lists the same cells
(spice/{cell}.sp; notac_tg's parameters are now lnm/lpm).

## Design failures met

- **DC gain collapsed at OUT = 0.4 V (60 dB at tt).** Cause: the fold sinks (40u/4u) sat 0.04 V
  above their Vdsat (gds 3.8 uS) and the top PMOS sources had only 0.3 V Vsd (Vcp too high).
  Fix: sinks widened and lengthened to 224u/8u (vdsat ~0.15 V, gds ~1.3 uS), NMOS cascodes
  120u/2u (vdsat ~0.12 V), Vcp diode lengthened to 1u/5u (top sources at ~0.5 V Vsd), input pair
  200u/0.6u. Result: 79.7 dB at tt, 81.3 dB slow_cold, 74.4 dB fast_hot at OUT = 0.4 V, >= 84 dB
  from 0.5 to 1.6 V. Still a miss at 0.4 V at tt and fast_hot (row of F5 is 80 dB): the sink +
  cascode stack needs ~0.45 V for 80 dB with plain cascodes in hv devices. Next step: a gain-boosted
  (regulated) NMOS cascode, or a lower Vcn tracking the sinks' Vdsat at hot.
- **DC gain 74 dB at OUT = 0.4 V, fast_hot (second cut).** Cause: the output NMOS cascode had
  0.02 V above its Vdsat at OUT = 0.4 V (gm*ro 46). Fix: the output cascode XMN4 is regulated by a
  boost loop (PMOS follower XMBF + NMOS common source XMBA, 2 x 2.5 uA) that holds f2 at
  Vgs(XMBA) - Vsg(XMBF). Result >= 93.6 dB over 0.4..1.6 V at tt, slow_cold, fast_hot.
- **Boost loop stuck with XMN4 off** (f2 = 0, cnb = 0 at the operating point). Cause: with a
  weak-inversion follower (20u/1u x2) or a narrow one, Vsg(XMBF) at f2 = 0 already turned XMBA on:
  a second stable state. Fix: follower 2u/2u (strong inversion, tracks the pb diode) and XMBA
  0.6u/5.5u so that f2 = 0.21/0.26/0.30 V (slow_cold/tt/fast_hot), 0.04..0.10 V above the sinks'
  Vdsat; a weak-inversion follower made f2 fall 0.12 V too much at cold (sinks in triode).
- **Per-pulse settling error 470 uV at -FS (core_tran, OUT near 1.5 V).** Cause: tail 30 uA against
  sinks of 20 uA: when cff closes and OUT must jump up 0.5 V, the steered tail pulled f2 to 1.6 V,
  the boost cut XMN4 off, and f2's recovery took the whole integrate half. Fix: sinks = tail
  (22.5 uA each, tail 22.5 uA); now <= 15 uV at every corner.
- **Gain fell to 61 dB when XMN3 shared the boosted gate cnb** (to save the Vcn branch). Cause not
  analysed (the boost correction reaches the mirror side through XMN3). Fix: XMN3 back on its own
  Vcn (1.25 uA).
- **Noise 0.50 mg at fast_hot.** Cause: the OTA's sampled noise goes as kT/(Cl + Cs); about a third
  of the az term is the az switch's own kT/C_S, which no OTA change removes. Fix: Cl 4 -> 6 pF,
  sinks at lower gm/Id (W/L 1.75 a finger): 0.468 mg at fast_hot. Still above the 0.45 mg wanted
  (10% margin for the followers' 1/f); next: Cl 7-8 pF (slower loop) or more tail current.
- **Loop bench: operating point failed** ("singular matrix: check node xi"). Cause: X has only
  capacitors at DC in the bench. Fix: X held at VREF1 through a 1 GH inductor (open at AC).
- **Phase margin printed as 180 deg.** Cause: a node named `pi` in the deck shadowed the constant
  pi in `let tip = 180/pi*cph(T)`. Fix: node renamed; never name a node pi (or e).
- **ngspice control loop lost its variables** after each `ac` (vectors belong to the plot).
  Fix: sweep vectors in the `const` plot (`let const.vo = ...`).
- **notac_tg did not elaborate** : its parameter `ln` collided with the function ln()
  in `l={ln}`. Fixed: the parameters are now lnm/lpm.
- **.noise aborted** ("Too many iterations without convergence", "input source has no AC value").
  Fix: `.nodeset` on the outputs and S, itl1 raised, AC 1 on the VREF2 source (altered to 0 for
  the input-capacitance ac run).

## Noise estimate: what it counts
Per pulse (charge on Cf): q_az = C_S * v(S) sampled when az opens (unity gain, P floating),
q_int = Cf * v(P,S) sampled when cff opens, both from .noise weighted by 1 - cos(2 pi f * 1 us)
(the per-pulse auto-zero); q_exc = four excitation-switch kT/C samples (EXP, EXN at az opening
and cff opening) reaching S through C1. Switch thermal noise of az and cff is inside the .noise
terms (no negative contribution found). Once a conversion: kT/Cf at the end of the reset, OUT's
noise at the S/H sample, kT/Cs on both S/H paths. Not counted: the followers' 1/f (notac_sh).
This is an estimate from .noise plus kT/C, not a periodic noise analysis.

## core_tran: what it shows
The whole notac_core with its switches, PWL controls at AVDD with 2 ns edges (through 200 ohm),
a 1.0 V square wave through 200 fF into X (4.2 pF to ground), 4 pF on OUT for Cs, 24 periods after
a 4 us reset, three copies (+FS, 0, -FS) in one run (~22 s). settle_err is S 1 ns before cff opens
minus S 1 ns before az opens (the auto-zeroed level). inject_mv is the per-conversion sum of the
az/cff switches' injection and offset with dC = 0 (scales with N; trimmed by the channel's search).

## Boost loop and the input cascode's bias (design reviews R7, R5)

Schematic, estimated wire loads; `signoff sim signoff/notac.toml BENCH --corner C` one run at a
time. The OTA's only change: a 0 V source VBST between the boost output cnb and XMN4's gate
(now cnbg), the break of benches/boost_loop.sp; a wire for every other bench. An extracted OTA
has no such source: a drawn OTA needs its own break (two labelled nets) for this bench.

**boost_loop** (R7): Tian's two injections at VBST (voltage in series, current into cnb through
the flattened node xotai.cnb), the OTA integrating through Cf as in ota_loop, OUT held at 1.0, 0.4
and 1.6 V by a bounded DC servo through 1 GH; a second copy in auto-zero.

| corner | pm_deg (least of 3 levels) | at OUT 1.0 / 0.4 / 1.6 V | ugf MHz (1.0 V) | T(100 Hz) dB | pm_az_deg | f2 / cnb V |
|---|---|---|---|---|---|---|
| tt | 86.6 | 86.7 / 86.9 / 86.6 | 3.31 | 39.1 | 86.6 | 0.256 / 0.945 |
| slow_cold | 86.0 | 86.1 / 86.2 / 86.0 | 3.81 | 41.0 | 86.0 | 0.214 / 0.988 |
| fast_hot | 87.1 | 87.2 / 88.6 / 87.1 | 2.93 | 36.0 | 87.1 | 0.303 / 0.905 |

Checks of the method (scratch copies, tt): Tian at a second break (ls to XMBA's gate) gave 85.2
deg at 3.36 MHz, the same T at 100 Hz; |T| falls monotonically above the crossing (0.33 at 10 MHz),
so there is one crossing. A voltage-only break (1 GH in series, 1 F injection at XMN4's gate) gave
38 deg at 89 MHz: it takes XMN4's large gate capacitance off cnb, so it is wrong here. The boost
loop's crossing (3-4 MHz) lies above the main loop's (1.7-1.9 MHz).

**ota_start** (R7): notac_core powered from zero (AVDD, VREF2, X's level, ib and the switch controls
ramp together in 10 us; no .ic, .nodeset or uic), in the conversion reset's auto-zero until 100 us,
then integrating; X steps +80 mV and -160 mV.

| corner | start_ok | f2 / cnb V, auto-zero | OUT - VREF2 mV, 2 us after the ramp / at 100 us | step ratios (1 = -C1/Cf) |
|---|---|---|---|---|
| tt | 1 | 0.256 / 0.945 | -4.7 / -1.8 | 0.998 / 0.999 |
| slow_cold | 1 | 0.214 / 0.988 | -5.1 / -2.5 | 0.998 / 0.999 |
| fast_hot | 1 | 0.303 / 0.905 | -4.9 / -1.7 | 0.998 / 0.998 |

The bench tells the states apart (scratch copies, tt): with XMBF 40u/1u x2 (weak inversion) f2
came up at 0.68 V (start_ok 0); with XMBF 40u/1u x2 and XMBA 10u/1u the OTA came up in the second
state, f2 = 1 mV and OUT railed (start_ok 0). Other power-ups of the present OTA (scratch, three
corners): ib arriving 10 us after AVDD, a 1 us ramp, AVDD in 1 us with the references in 10 us:
start_ok 1 each. (An 80 us ramp gave 0 only because VREF2 was still settling at 100 us.)

**Rows of the OTA after the change** (VBST in; ota_loop and ota_dc at tt gave the same figures
without it):

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| ota_loop pm_int_deg / pm_az_deg | 83.9 / 79.0 | 83.0 / 77.8 | 84.3 / 79.8 |
| ota_dc dc_gain_min_db / iq_ua | 105.4 / 58.22 | 110.1 / 57.18 | 92.1 / 59.02 |
| core_tran settle_err_uv / settle_err_neg_uv | 25.4 / 16.9 | 23.0 / 19.3 | 28.4 / 14.0 |
| noise noise_mg | 0.432 | 0.368 | 0.495 |
| boost_loop pm_deg / pm_az_deg | 86.6 / 86.6 | 86.0 / 86.0 | 87.1 / 87.1 |
| ota_start start_ok | 1 | 1 | 1 |

core_tran is the version in the tree on this date (with the S/H and the stretched period N; another
worker's); its worst pulse is the 24th (period N, with the S/H tracking), the first 23 stay at or below 1 uV (tt).

**cn (R5), measured in scratch copies of that core_tran** (cn's largest peak-to-peak inside an
auto-zero half, +FS / -FS copies; settle_err_uv / settle_err_neg_uv):

| cn | tt | slow_cold | fast_hot |
|---|---|---|---|
| present (0.65u/2u diode, 1.25 uA) | 53 / 100 mV; 25.4 / 16.9 uV | 46 / 95 mV; 23.0 / 19.3 uV | 58 / 105 mV; 28.4 / 14.0 uV |
| ideal source at cn's DC level (bound) | 0 mV; 25.1 / 15.9 uV | 0 mV; 22.1 / 17.6 uV | 0 mV; 28.2 / 12.9 uV |
| + 0.5 pF to vss | 25 / 45 mV; 26.6 / 18.3 uV | 23 / 45 mV; 23.8 / 20.0 uV | 26 / 46 mV; 30.0 / 15.9 uV |
| + 2 pF to vss | 9 / 16 mV; 47.7 / 41.3 uV | | |

cn moves because XMN3's gate (120u/2u) follows f1 when the tail steers in a slew; it recovers in
about 0.1 us (1/gm of the diode against XMN3's gate). Even an ideal source on cn takes at most
1.7 uV off the settling rows, so the circuit is left as it is (attempts in doc/design-notes.md).

## The boost bias from NMOS alone, and f1 above XMN1's Vdsat (design review, third part, G1, G2)

The first boost bias set f2 = Vgs(XMBA, NMOS) - Vsg(XMBF, PMOS), which tracks only while both
device types move together; the kit's cornerMOShv.lib also has mos_sf and mos_fs. Now XMBF is an
NMOS diode (3.5u/8u, a quarter of a sink finger at the sinks' current density, fed 0.625 uA by a
quarter-strength PMOS unit 1u/4u) from ls into f2, and XMBA an NMOS at the sinks' length and 6.4
times their density (1.1u/8u at 1.25 uA from a half-strength unit 2u/4u), so f2 = Vgs(XMBA) -
Vgs(XMBF) is a difference of two NMOS overdrives. XMBF's current returns through XMN2B, a quarter
finger beside XMN2, so the output branch keeps its 12.5 uA. The input cascode's bias diode XMNC is
0.65u/4u (was 0.65u/2u), which lifts f1 = Vgs(XMNC) - Vgs(XMN3) about 0.1 V above XMN1's Vdsat.

notac_ota alone with OUT servoed to 0.4 V (scratch operating points of the schematic, 2026-12-24;
the kit's mos sections of both MOS libraries, resistors and capacitors typical; "gain" is the
open-loop gain at that one level, not ota_dc's minimum over the sweep):

| MOS, temp, AVDD | f2 V before / after | f2 - Vdsat(XMN2) V before / after | f1 / Vdsat(XMN1) V before -> after | XMN4 Vds / Vdsat V before -> after | gain dB before / after |
|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | 0.250 / 0.228 | 0.064 / 0.042 | 0.179 / 0.186 -> 0.298 / 0.186 | 0.150 / 0.122 -> 0.172 / 0.122 | 105.7 / 108.4 |
| ss, -40 C, 3.0 V | 0.209 / 0.210 | 0.041 / 0.042 | 0.145 / 0.168 -> 0.270 / 0.168 | 0.191 / 0.101 -> 0.190 / 0.102 | 110.5 / 112.6 |
| ff, 85 C, 3.6 V | 0.294 / 0.247 | 0.090 / 0.043 | 0.207 / 0.204 -> 0.326 / 0.204 | 0.106 / 0.141 -> 0.153 / 0.140 | 93.5 / 99.7 |
| sf, 85 C, 3.6 V | 0.363 / 0.254 | 0.156 / 0.046 | 0.211 / 0.208 -> 0.335 / 0.208 | 0.036 / 0.155 -> 0.146 / 0.141 | 79.6 / 99.7 |
| sf, 85 C, 3.0 V | 0.362 / 0.253 | 0.155 / 0.046 | 0.209 / 0.208 -> 0.332 / 0.208 | 0.037 / 0.155 -> 0.147 / 0.141 | 80.3 / 107.8 |
| sf, -40 C, 3.0 V | 0.268 / 0.207 | 0.101 / 0.041 | 0.143 / 0.167 -> 0.268 / 0.167 | 0.132 / 0.101 -> 0.193 / 0.101 | 110.9 / 112.8 |
| fs, -40 C, 3.0 V | 0.146 / 0.204 | -0.019 / 0.040 | 0.143 / 0.164 -> 0.264 / 0.164 | 0.254 / 0.100 -> 0.196 / 0.101 | 102.7 / 112.6 |
| fs, -40 C, 3.6 V | 0.146 / 0.205 | -0.018 / 0.040 | 0.145 / 0.164 -> 0.266 / 0.164 | 0.254 / 0.100 -> 0.196 / 0.101 | 95.2 / 97.9 |
| fs, 85 C, 3.6 V | 0.239 / 0.250 | 0.033 / 0.044 | 0.209 / 0.205 -> 0.329 / 0.205 | 0.161 / 0.140 -> 0.150 / 0.141 | 95.7 / 99.9 |

After the change also ss, 85 C, 3.0 V: f2 - Vdsat 0.047 V; ff, -40 C, 3.6 V: 0.039 V. The spread of
f2 - Vdsat(XMN2) went from -0.019..0.156 V to 0.039..0.047 V; at OUT = 0.4 V and 85 C XMN4 now
sits at its Vdsat (0.146 against 0.141 V at sf) instead of 0.12 V below it.

How the sizes were found (same operating points; boost_loop on the drawn core at tt):
- XMBA's width at its density sets the offset above Vdsat (XMBF one sink finger at 2.5 uA, XMBA at
  2.5 uA: 2.0u gave 0.060..0.071 V, 2.2u 0.044..0.051 V, 2.4u 0.029..0.033 V, 2.8u 0.000..0.008 V
  over seven of these conditions).
- At 2.5 uA in XMBA (2.2u/8u, load 2u/2u) the boost loop crossed at 5.4 MHz with 67 deg (66.2 /
  67.4 deg at slow_cold / fast_hot); half the current at the same density (1.1u/8u, load 2u/4u)
  halves gm and keeps gm*ro: 78 deg at 2.4 to 3.1 MHz.
- With XMBF a whole sink finger at 2.5 uA (and a tenth finger on XMN2) the noise bench gave 0.4353
  / 0.4872 mg at tt / fast_hot against 0.4294 / 0.477 mg before the change: XMBFS's current noise
  flows through XMBF into f2 and reaches OUT as a sink's does. A quarter of the current (XMBF
  3.5u/8u, XMBFS 1u/4u: 0.623..0.633 uA over the MOS corners) keeps f2 within 3 mV and gives 0.4301
  / 0.4812 mg; the ls node's pole moves down and the boost loop's margin to 74 deg.

Benches after the change (signoff sim, 2026-12-24, scratch runs; the drawn core's extraction where
the bench holds notac_core; in brackets the CI run of 2026-12-24 before the change, or where said
the tree before on the same day):

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| ota_dc dc_gain_min_db / iq_ua (schematic) | 108.6 / 55.12 (105.4 / 58.22) | 110.2 / 54.48 (110.1 / 57.18) | 100.2 / 55.73 (92.05 / 59.02) |
| boost_loop pm_deg / ugf_mhz / T(100 Hz) dB | 74.3 / 2.66 / 49.7 (86.1 / 3.3 / 39.1) | 73.9 / 3.00 / 50.6 (85.5) | 74.6 / 2.38 / 48.3 (86.6) |
| ota_start start_ok, f2 V | 1, 0.232 | | |
| core_tran settle_err_uv / settle_err_neg_uv | 19 / 18 (28 / 9.5, the tree before) | | |
| noise noise_mg | 0.4301 (0.4294) | | 0.4812 (0.477) |

The skewed MOS crossings (sf and fs, 85 and -40 C, AVDD 3.6 and 3.0 V: ota_dc, ota_start,
boost_loop, core_tran, noise) are in the crossings report in doc/results (`make crossings`).

**cn (R5) after f1 moved** (scratch copies of core_tran on the extraction, tt, largest peak-to-peak
in the auto-zero halves of periods 2 to 23, +FS / -FS copies): cn 43 / 77 mV and f1 51 / 117 mV on
the tree before; cn 59 / 89 mV and f1 68 / 130 mV after, with settle_err 28 / 9.5 -> 19 / 18 uV. With XMN1 in saturation f1 is a high-impedance node and swings more in a
slew, and XMN3's gate follows it; the settling rows improved in their worst copy. cn still moves
(signoff/pending, review_r5).

## Noise on the load the logic presents (design review R2)

Bench noise (command, benches/noise/noise_bench.py), schematic, estimated wire loads;
`signoff sim signoff/notac.toml noise --corner C`, one run at a time. An estimate from .noise
plus kT/C terms, not a periodic noise analysis; the bench says so in its output. What it counts
now: OUT carries Cl alone in pulses 1 to N-1 and notac_sh tracking in pulse N; Qs and Cf come
from a step of notac_core at the corner (three pulses at +FS and -FS with the channel's X network:
charge through C1 from the current into the core's x port, over the step across Cf); C1 and Cf
are read from XCORE in spice/notac_channel.sp; C_S is measured (ac at 1 MHz); the S/H is run in
hold (k*Gsf from a track-and-hold transient of notac_sh; its output noise read once a frame,
flicker from 0.1 Hz, broadband with what folds into 100 Hz, and the leakage noise on B counted
over the hold to the end of the frame); the reset's v(S,P) frozen by cfr replaces kT/Cf; the
pulse-N term is OUT's noise when shb opens (what cff freezes later in pulse N reaches no output).
The auto-zero weight 1 - cos(2 pi f 1 us) is now averaged over each point of the 20-a-decade grid:
on the raw grid it aliased and read v_az 7.5% low (48.6 against 52.5 uV on a fine linear grid, tt).

Design as it stands (Cl 6 pF, Cf 5.28 pF, OTA unchanged by this work):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Qs(FS) fC / Cf pF (step) | 111.11 / 5.292 | 115.75 / 5.824 | 106.03 / 4.765 |
| C_S pF / k*Gsf | 3.368 / 0.9924 | 3.488 / 0.9931 | 3.238 / 0.9916 |
| v(S) at az opening, Cl / with S/H, uV | 52.6 / 47.6 | 45.2 / 40.9 | 59.8 / 54.0 |
| v(P,S) at cff opening, Cl, uV | 23.3 | 19.0 | 27.9 |
| q a pulse (1..N-1) / pulse N, fC | 0.230 / 0.329 | 0.204 / 0.301 | 0.250 / 0.348 |
| pulses 1..N-1 mg (az / int / exc) | 0.462 (0.357 / 0.248 / 0.160) | 0.395 (0.304 / 0.214 / 0.135) | 0.527 (0.408 / 0.281 / 0.183) |
| pulse N mg | 0.138 | 0.121 | 0.153 |
| reset v(S,P) mg | 0.085 | 0.076 | 0.094 |
| S/H kT/C, both paths, mg | 0.101 | 0.090 | 0.110 |
| S/H output flicker / broadband / hold leakage, mg | 0.071 / 0.111 / 0.049 | 0.066 / 0.102 / 0.044 | 0.073 / 0.115 / 0.053 |
| **noise_mg** (row 0.5, stretch 0.35 at tt) | **0.519** | **0.448** | **0.586** |

The row is missed at tt and fast_hot on this accounting. The first cut's 0.432 / 0.368 / 0.495 mg
(table above) counted Cs on OUT in every pulse, constant Qs, no S/H output noise and the aliased
weight.

Where the floor is (hand analysis, checked against the per-device .noise output at fast_hot): the
az switch's noise on S, in a loop whose OTA is a transconductor into Cl, freezes a charge of
kT*(C_S in series with Cl) whatever the loop's bandwidth; cff's freezes about kT*(Cf*C_o/(Cf + C_o)
in series with Cl) on Cf (C_o: S's capacitance besides Cf). With the OTA's own part (about 64% of
each term at Cl = 6 pF: the input pair and the fold sinks about equal, the mirror 8%) going as
1/Cl, a noiseless OTA with Cl unbounded leaves per pulse kT*(C_S + 1.8 pF) plus the exciter's
0.085 fC: 0.18 fC at 85 C, about 0.40 mg for the pulses, and with the once-a-conversion and S/H
terms about 0.47 mg at fast_hot. The levers inside the OTA and the core (Cl, gm within 60 uA, the
fold's excess, C_S through the pair) cannot give the row margin at fast_hot; the S/H terms alone
are 0.18 mg there. Attempts: doc/design-notes.md, "Noise on the load the logic presents".

### Levers against the floor, on the extracted S load (design review R2, second round)

Scratch copies of the tree, schematic, each differing only as said, and every one with Cest_s
raised from 30 to 190 fF (what the drawn core's extraction puts on S; notac_core's layout notes,
"Checks"). Bench noise (`signoff sim signoff/notac.toml noise --corner C`), settling from bench
core_tran at the same copy. No circuit change was kept: none holds the row at fast_hot, and the
ones that come nearest break the settling rows.

| copy (all with Cest_s = 190 fF) | noise_mg tt / slow_cold / fast_hot | settle_err_uv / _neg_uv |
|---|---|---|
| the tree | 0.531 / 0.458 / 0.600 | tt 24.5 / 15.6 |
| az load: 6 pF MIM switched onto OUT by c_az (held on VREF2 by az_b otherwise) | 0.498 / 0.431 / 0.561 | tt 30.7 / 7.9, fast_hot 35.0 / 2.5 |
| az load 12 pF | fast_hot 0.546 | tt 25.6 / 42.0 (S's auto-zeroed level spreads by 60 uV) |
| az load 6 pF, C1 9 pF (Cf 6.07 pF) / C1 12 pF (Cf 6.62 pF) | fast_hot 0.548 / 0.548 | not run |
| az load 6 pF, bottom plates at 3% of C1 and 3.5% of Cf (the extraction's X and P), C1 6 / 12 pF | fast_hot 0.528 / 0.497 | not run |
| 5 pF on EXP and on EXN (the exciter's kT/C scaled in the bench, not a circuit run) | fast_hot 0.576 | not run |
| az load 6 pF and 5 pF on EXP, EXN (as above) | 0.476 / 0.412 / 0.536 | as the az load alone |
| az load 12 pF, 5 pF on EXP, EXN, Cs 8 pF (both S/H paths) | fast_hot 0.511 | tt 37.9 / 67.8 |
| az load 6 pF, Cs 8 pF | not run | tt 73.5 / 1.0 |
| bound: 200 pF more on OUT in the .noise decks only, 5 pF on EXP, EXN, Cs 8 pF | tt 0.355, fast_hot 0.391 | (not a circuit) |

What the runs show (per-source split of the az term from the noise deck's raw output, CDS-weighted,
the tree with Cest_s = 190 fF at tt): of v(S)'s variance at az opening, the az switch's NMOS gives
30%, the input pair 30%, the fold sinks 28%, the mirror 9% and the bias branches the rest; the
integrate term splits alike, with cff's NMOS at 28%. The OTA's part of both terms goes as 1/C_L:
in the auto-zero half it is about 4.4 kT/(C_L + C_S) (the pair alone about 1.9), so at a fixed
load the OTA's current buys no noise, only the load that it can settle. A larger C1 gains little
while C1's bottom plate is estimated at 10% of C1 (Cx, and C_S with it, grow with C1). Cs on OUT
in period N sets the worst settling pulse, so a larger Cs breaks core_settle_pos. The bound row,
with the OTA's noise bandwidth made negligible in both halves, keeps the switches' kT/C and the
S/H's output noise: 0.39 mg at fast_hot.
