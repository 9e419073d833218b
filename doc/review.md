# NOTAC review table

The project's one review document. One row for each finding F1 to F9 of the plan's design review
("NOTAC design review of the plan"), one for each finding R1 to R8 of its review of the first cut
("Review of the first cut"), one for each finding G1 to G6 of its review of the finished channel
("Review of the finished channel", third part), and the cases of a second reading of the plan that held: the
finding, where the design handles it, the test or run that shows it, and its status now. Figures
are from the schematic, except where a row says that they come from the drawn core's extraction
(every bench that holds notac_core simulates it); the run that gave each is named.

| # | finding | where the design handles it | shown by | status |
|---|---|---|---|---|
| F1 | the S/H had no hold phase | notac_sh: hold switch shh ties T to VREF2, follower on the shb plate B (inverting bottom-plate S/H), replica path for VREFOUT; comparator clocked 1.75 us after shh closes | sh bench: gain -0.992, pedestal -0.004 mV (tt); channel bench: span +1.0022 V and offset -0.72 mV at tt, imb -50 fF (scratch run) | S/H met; channel rows open where runs stop (signoff/pending) |
| F2 | the sampling window could not settle | notac_ctrl: tracking starts in the auto-zero half of period N-1 (shb closes 11, shh opens 12, shs closes 13), last integrate half stretched, shb opens 6 ticks (750 ns) after the edge | linearity bench in alternating order -FS, +FS, ...: 0.032 %FS at slow_cold, 0.058 %FS at fast_hot (scratch runs); ota_loop with Cs on OUT: 83.9 deg (tt); sh bench settle_ns 616 (tt) | met at slow_cold and fast_hot; the tt run stops at 491.6 us (signoff/pending) |
| F3 | the search truncates; an N-independent offset keeps 3/4 | notac_trim: half-step Cu on EXN during the search only; notac_ctrl: comp = 1 clears the bit, the search finds the largest code with residual <= 0 at the half step | trim bench: half step -0.500 LSB, range +-134 fF, DNL 2e-5 LSB (tt); RTL bench: search to the comparator model's code; channel offset_cal: -0.72 mV (tt, -50 fF), -3.75 mV (fast_hot, +50 fF) in scratch runs | trim and logic met; channel offset met where the run reaches its end, open elsewhere |
| F4 | level shifters at ss, -40 C, DVDD 1.08 V, AVDD 3.6 V | notac_lsh: current-limited latch (0.4u/3u pull-ups against 2u/0.45u pull-downs), no static current; true and complement from kit cells | row lsh_delay_f4 (slow_cold with AVDD 3.6 V, 20 samples): worst 3.43 ns against 20 ns in a corner run of the block bench | met in that run; kept as a row |
| F5 | output swing and finite gain at ss, -40 C, 3.0 V, cap bcs | notac_ota: regulated output cascode, >= 93 dB over OUT = 0.4..1.6 V | row ota_dc_gain: 107.7 dB tt, 113.2 slow_cold, 93.6 fast_hot (ota_dc) | met at the three corners and at the F5 crossing: 110.1 dB, 57.2 uA (ota_dc at ss_cold_3v0_capbcs, `make crossings`; the crossing report in doc/results) |
| F6 | mode changes break a conversion or the search | notac_ctrl: nsel, cal_req, trim_force registered at tick 2 of the conversion reset; 5..7 act as 384; count ends on >= N; each trial has its own reset; trim moves only while xrst holds X | RTL bench (make rtl-test): nsel change at period 100 of 384, nsel 6, cal_req mid-conversion, trim moves only in reset: 32 passed, 0 failed | met (RTL) |
| F7 | Cs floating through the hold | T tied to VREF2 by shh in hold, so B sees Cs; offset read 1 us before the frame ends | sh_droop: -0.003..0.012 mV (tt), up to 0.51 mV (fast_hot) over 900 us; channel offset_mv at the end of the frame: -3.75 mV at fast_hot, +50 fF (scratch run) | S/H met; channel read at the end of the frame |
| F8 | the noise budget counted one per-pulse term at 27 C only | noise bench prints q_az, q_int, q_exc, kT/Cf, the OUT sample and both S/H paths; Cl = 6 pF | noise bench: 0.432 / 0.368 / 0.495 mg at tt / slow_cold / fast_hot (tail 20 uA), with Qs(FS) = 111 fC from the capacitances on X | superseded by R2 (the load the logic presents, the S/H's terms, the extracted core) |
| F9 | the gain budget overran the span row | C1 = 34 and Cf = 30 units of 0.183 pF in the drawn core (6.231 / 5.498 pF at tt, C1 <= 6.5 pF): the unit chosen for 1.0 V of span on the extraction (core_span 1.0007 V at tt) | core_span on the extraction: 1.0004 V at tt with the auto-zero load and the exciter's decoupling; channel rows span and span_tt: README, from CI's run | met |

## Review of the first cut (R1 to R8)

| # | finding | where the design or bench handles it | shown by | status |
|---|---|---|---|---|
| R1 | the channel-level transient dies on a NaN | benches/rig.inc: edge-window timepoints at +0.5 to +7.5 ns after each control edge, besides the clock-edge timepoints; notac_channel: estimated wire loads on the 32 control inputs. Cause traced with tools/osdiwatch.c: Newton failing or diverging on a step of 0.6 to 2 ns where the shifters and the exciter switch, and the kit's OSDI models, which have no limiting, handed the failed iterate (design notes, "The channel-level stops") | scratch runs of the committed decks: channel at tt, slow_cold and fast_hot, imb +-50 fF, and the tt mismatch sample that stopped, linearity and gain at tt and fast_hot, all to their end; CI's channel-level runs | met: all 20 channel-level runs of the signoff run of CI on a clean clone reached their end (14 channel, 3 linearity, 3 gain), on the drawn core's extraction and with the clock-edge timepoints stopped where a frame idles (design notes, "The channel run's cost"); again all 20 in the CI run of 2026-12-24 with KLU and the power-up pacing on the clock's grid (design notes, "The sign-off after the levers"); the run's cost stays open (signoff/pending, channel_runtime) |
| R2 | the noise estimate used a load the logic does not present | noise bench: Cl alone in pulses 1..N-1 and the S/H in pulse N, Qs and Cf from a simulated step at each corner, C1 and Cf of the drawn core from an ac run, the followers' flicker, broadband and hold-leakage terms, every term printed; design: the auto-zero load notac_azl (6 pF on OUT with az only) and 5 pF of decoupling on EXP and EXN | noise bench on the extracted core: 0.427 / 0.372 / 0.477 mg at tt / slow_cold / fast_hot (before the two levers: 0.474 / - / 0.530 mg; on the schematic 0.519 / 0.448 / 0.586 mg); the attempts that failed are in the design notes | met at the three corners; the 0.35 mg stretch at tt is missed (the S/H's terms alone are about 0.17 mg) |
| R3 | block benches ran other conditions than the channel | sh, sh_droop and core_tran switch in the logic's tick order with the channel's Cf and the S/H in place; row sh_kick | sh: kick 0.58 / 0.46 / 0.75 mV (limit 3.7 mV); core_tran settling 25.4 / 23.0 / 28.4 uV (Cf 4.97 pF runs) | met |
| R4 | 6% of the span lost outside the core | traced: cshunt's 10 fF on every node (0.66 pF on X through the trim's MIM top plates); cshunt removed from the channel-level decks, Cf = 5.28 pF | core_span: 1.0005 / 0.9475 / 1.0597 V at tt / slow_cold / fast_hot (row core_span); channel in CI: 0.9960 / 1.0053 V at tt, 0.943 to 1.065 V over the three corners | met |
| R5 | an undecoupled cascode bias in the OTA | unchanged after three recorded attempts: 2 pF, 0.5 pF and 0.1 pF of decoupling, a shorter cascode, a stiffer diode; with cn replaced by an ideal source the settling error improves by at most 1.7 uV | core_tran (design notes, "OTA: boost loop and cascode bias") | cn is not what limits settling; its move stays (signoff/pending, review_r5) |
| R6 | power-up with the references before the supplies | references and bias currents ramp with AVDD and DVDD (benches/rig.inc) | every channel-level run's power-up; ota_start (row ota_start) | met |
| R7 | the boost loop's stability and start-up not shown | benches boost_loop (Tian's injection at XMN4's gates of the extracted core, moved to a port of their own by notac.netlist.break_gates) and ota_start (cold power-up) | boost_pm on the extraction: 86.0 / 86.0 deg at tt (integrating / auto-zero); on the schematic 86.6 / 86.0 / 87.1 deg; ota_start = 1 at the three corners; CI's figures in README | met; the 0 V break VBST left notac_ota's schematic, and the drawn core's LVS matches |
| R8 | the calibrated channel run saves every node | save list issued again after every reset, esave none | channel run peak memory 112 MB at tt, slow_cold and fast_hot, both imbalances (scratch runs of 2026-12-24 on the drawn core's extraction; at most 1 GB asked) | met |

## Review of the finished channel (G1 to G6)

Severity: serious (a row missed at a crossing the specification allows), moderate (a fault in
operation or a bench that no row caught), minor; the review's kind follows it in brackets (O
ordinary operation; L limits, errors and mode changes; B budgets). Figures on the
drawn core's extraction where the bench holds notac_core; the run that gave each is named.

| # | severity | failing case | fix | shown by | status |
|---|---|---|---|---|---|
| G1 | serious (L) | boost bias f2 = Vgs(XMBA, NMOS) - Vsg(XMBF, PMOS) did not track at mos_sf / mos_fs: f2 0.363 V at sf, 85 C, 3.6 V (XMN4 36 mV against 155 mV of Vdsat at OUT = 0.4 V, 79.6 dB there, ota_dc 75.4 dB); 0.146 V at fs, -40 C (XMN2 in triode) | f2 from NMOS alone: XMBF an NMOS diode at the sinks' density (3.5u/8u, 0.625 uA, returned by XMN2B), XMBA at 6.4 times it (1.1u/8u, 1.25 uA); f2 0.039..0.047 V above XMN2's Vdsat over tt, ss, ff, sf, fs, -40 / 85 C, 3.0 / 3.6 V (notes on the OTA, "The boost bias from NMOS alone") | crossings report (`make crossings`), eight skewed crossings: ota_dc 98.3..110.6 dB, ota_start 1 (f2 0.208..0.260 V), boost_pm 73.9..74.8 deg, core_tran 20..23 / 15..20 uV, noise 0.363..0.479 mg; sign-off corners: ota_dc 108.6 / 110.2 / 100.2 dB (scratch runs) and CI | met at every crossing run; the boost loop's margin went from 86 to 74 deg and the noise at the hot crossings keeps 4.2 to 4.9 % of its limit |
| G2 | moderate (O) | f1 below XMN1's Vdsat: 0.179 / 0.186 V at tt, 0.145 / 0.168 V at ss, -40 C | XMNC 0.65u/4u: f1 0.10..0.13 V above Vdsat at every MOS corner (0.103 V at ss, -40 C) | core_tran on the extraction at tt: 28 / 9.5 -> 19 / 18 uV; cn's move in an auto-zero half 43 / 77 -> 59 / 89 mV (scratch copies of core_tran) | met; review_r5 restated in signoff/pending with the new figures (cn still moves) |
| G3 | moderate (O, B) | the integrator leaked about 1e-3 of OUT - VREF2 a pulse on the drawn core (model bench LEAK 1.06e-3; gain_ratio 1.976 to 1.979; gain at N = 384 15.8 % short of N/24) | cause found by a new bench, core_leak (five copies held at OUT levels): 4.54 fF of S-to-OUT wiring (+8.2e-4), 1.98 fF P-to-OUT (+3.6e-4), cff's TG charge (-2.3e-4); az a T-switch with its middle node on VREF2, cff one NMOS with a 0.7u dummy on P, OUT's riser and band line shielded by vss (design notes, "The drawn core's leak") | rows core_leak (+-1e-4: 1.4e-6 / -8.4e-6 / -4.9e-6 at tt / slow_cold / fast_hot on the merged tree, scratch runs), model_leak (+-1e-4) and gain_ratio_close (1.99..2.01) in CI; `make gain-n` (doc/results/gain_n.md): N = 48..384 within 0.77 % of N/24 at tt and fast_hot | met where run; the model bench's fit reads about 1e-4 more leak in signal pulses than core_leak in idle ones, not traced |
| G4 | moderate (O) | c_cmp rose with drdy in every frame and fell 1 us later: VOUT - VREFOUT moved by -3.5 / +3.2 mV about 1 ns after drdy (-0.644 mV at drdy + 100 ns) | the logic clocks the comparator in search trials only (rtl/notac_ctrl.sv); a frame raises drdy with the comparator idle and comp keeps the last trial's decision | row ready_settled (VOUT - VREFOUT at drdy + 100 ns against 20 us later, +-0.25 mV, every corner): -0.0001 mV at tt, imb -50 fF (scratch run) and CI; RTL bench (c_cmp only in trials, never with drdy high; 24 clocks over four searches) and logic bench | met |
| G5 | moderate (B) | the model was compared with the transistors only at its fitting point (+FS, code 32, imb 0) | the model bench also runs -2.5 g at imb -50 and +50 fF on the codes of the logic's search on the model, and fs_err_pct is the worst of the three points; the comparison found the model's share C1/(C1 + CX) missing the imbalance on X, now C1/(C1 + CX + imb) | model_agreement: 0.075 / 0.076 / 0.088 %FS at tt / slow_cold / fast_hot before the core's leak was cut (scratch runs), CI's figure after | met |
| G6 | minor (B) | the pair's end segments were XMP1 at the n-well edge with no dummies; the sinks 167 um apart; 59 uA through one Metal1 strip to one vss riser (about 1.4 mV) | two-finger dummies at both ends of the pair, XMN1 and XMN2 side by side (f1 / f2 tracks 200 / 221 um), a Metal2 strap over the ptap strip and a second vss riser (estimated drop 0.14 / 0.17 mV at XMN1 / XMN2, not simulated: the extraction is capacitance only) | DRC and LVS of the drawn core (signoff/notac_core.toml) and every row of both configurations in CI | met |

Also from that review: the controls' drivers as sources against the kit cells, now at slow_cold too
(gain deck: within 0.049 mV; design notes, "The channel run's cost", fix 2; arch_control_drivers
stays in signoff/pending, since architecture section 3 names kit cells); the held-output test's trim
code reads differently in the two bit orders (0b000011) and its offset test asserts known answers
(tests/test_held.py); stale reasons beside devices corrected (Cl's noise and loop crossing, the span
budget in place of a span trim of Cf, shb's on resistance as simulated, az's charge with the
T-switch).

## A case of a second reading of the plan that held: a search while trim_force is set

The plan starts a search after every reset and lets trim_force select trim_in, with no rule on
which wins. Held with trim_force = 1 through reset, a search would try the same forced code six
times, clear every bit at imbalance +50 fF and latch code 0 (about -82 fF, some -0.2 V of offset)
while cal_busy is low. Rule now in the logic (rtl/notac_ctrl.sv): trim_force is registered at the
conversion reset; while it is 1, normal conversions run with trim_in and any search stays pending;
the search starts at the first conversion reset whose registered trim_force is 0. Shown by: the
RTL bench (make rtl-test), which holds trim_force = 1 and trim_in = 32 through reset, checks
N = 24 conversions with trim 32 and cal_busy low, then releases trim_force and checks that the
search runs and latches the comparator model's code; and the channel bench, whose pre-trim
conversion and calibrated frames follow the same sequence.
