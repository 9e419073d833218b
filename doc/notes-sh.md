# Design notes: notac_sh and notac_comp (first cut)

Figures are from the schematic (estimated wire loads), runs named as bench/corner with
`signoff sim` on a scratch configuration listing the same cells. Nothing here is from layout.

## Failures met

**notac_tg does not parse in ngspice.** Every instance of `notac_tg` stopped the run with
"Expression err: ln ... l=ln". Cause: its instance parameter `ln` is also ngspice's natural
logarithm function, so `l={ln}` is read as a function call. Fix: rename the parameters; the
parameters are now `lnm`/`lpm` in spice/notac_tg.sp. notac_sh passes no length to its
switches. The corner and mismatch runs used a scratch copy with renamed parameters (same
devices); sh and comp at tt were rerun on the project's notac_tg with identical figures.

**Tracking start kicks OUT with the previous sample.** With the sequence of the architecture (shh opens,
then shb closes, then shs closes), T floats when shb pulls B back from its held value to VREF2,
so T goes to about the previous OUT (up to VREF2 +- 0.55 V); shs then puts Cs*(T - OUT), about
2 pC, onto OUT while the OTA is in auto-zero. Bench sh (tt): 68 mV kick on t_in through the
bench's 1 kohm; an OTA with 4 pF on OUT sees a step of about 0.26 V to absorb. Fix proposed
(timing in rtl/notac_ctrl.sv, since adopted): close shb one tick before shh opens, so both plates sit on VREF2 and
Cs is emptied, then open shh, then close shs. A scratch run with that order (a scratch deck,
tt) gave 0.15 mV on t_in. In bench sh the held value is not hurt by the kick (the pedestal,
taken after a conversion at +0.55 V, is -0.004 mV at tt), but the bench's source is ideal behind
1 kohm; the OTA's recovery from the kick is not simulated here.

**The S/H benches kept the old order after the logic changed** (design review R3). Bench sh and
bench sh_droop still opened shh at tick 10 and closed shs at tick 12 of period N-1, so the sh bench
reported the kick that the logic no longer makes (70 mV at slow_cold). Fix: both decks now switch
in the logic's ticks (period N-1: shb closes at 11, shh opens at 12, shs closes at 13; period N:
shb opens at 8, shs at 9, shh closes at 10), OUT stands for the core with its 6 pF Cl and 80 fF of
OUT wiring (it was 4 pF) and follows the integrate halves of periods N-1 and N, and sh prints
kick_mv as the largest excursion of t_in from VREF2 between shb closing and tick 1 of period N,
worst of its three runs (it was a peak-to-peak over one run). Row sh_kick holds it to 3.7 mV (its
reasoning is in the row). Figures (sh, schematic, nominal; sh_pedestal_mismatch over 8 samples at
tt):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| kick_mv | 0.582 | 0.459 | 0.749 |
| gain | -0.99240 | -0.99303 | -0.99156 |
| k / gsf | 0.99309 / 0.99931 | 0.99375 / 0.99928 | 0.99226 / 0.99930 |
| pedestal_mv / nonlin_mv | 0.014 / 0.023 | 0.016 / 0.062 | 0.013 / 0.002 |
| settle_ns | 615.5 | 585.5 | 642.5 |
| cs_vsd_min_v | 0.923 | 0.519 | 1.328 |
| i_sh_ua | 32.96 | 32.39 | 33.52 |
| pedestal sigma (8 samples) | 1.12 mV | not run | not run |
| sh_droop droop_mv (OUT = VREF2 +0.55 / -0.55 V) | -0.0012 / 0.0127 | -0.0052 / 0.0120 | 0.511 / -0.204 |

The kick does not depend on the previous sample (0.570 to 0.582 mV over the three runs at tt), so
what is left of it is an offset, not a memory. On the real OTA (core_tran, which now carries
notac_sh on OUT with the logic's timing) OUT moves by 0.77 / 0.76 / 1.01 mV at the tracking start
(kick_out_mv, tt / slow_cold / fast_hot), and the summing node is back within 25.4 / 23.0 / 28.4 uV
of its auto-zeroed level when cff opens in period N (the row allows 50 uV).

**Comparator: latch on the StrongARM outputs made a state-dependent offset.** With the NAND SR
latch's gates hung directly on outn/outp, the gate capacitance that each output saw depended on
the latch's state (a conducting NMOS with its source grounded against one whose source floats),
so the side that had lost last time was slower again: q kept its value at +-2 mV (ok = 0 at
tt). Fix: two notac_inv in series on each output; outn and outp now see equal loads, ok = 1 at
every corner.

**Follower mismatch near the V0 budget.** With 20u/1u followers and 20u/2u current sources the
pedestal (VOUT - VREFOUT at OUT = VREF2) had sigma 2.27 mV over 8 samples at tt, against
about 2.7 mV allowed (V0 <= 10.7 mV at 4 sigma, F3). Fix: followers 40u/2u, current sources
40u/4u: sigma 1.12 mV over 8 samples.
