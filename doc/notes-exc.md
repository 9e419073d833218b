# Notes: level shifter, excitation block and trim array (notac_lsh, notac_exc, notac_trim)

First cut, schematic only. Every figure below is from the schematic, run with `signoff sim` on a
scratch configuration (not committed) at the named bench and corner. "F4" is the
crossing ss, -40 C, DVDD 1.08 V, AVDD 3.6 V (slow_cold with vdd = 3.6).

## Design failures met (cause, fix)

- **notac_tg does not simulate.** Every instance of spice/notac_tg.sp stops ngspice with
  "Undefined parameter [l]". Cause: its parameter `ln` is also ngspice's natural-log function,
  so `l={ln}` is not read as the parameter. Fix: rename it (for
  example `lnm`); the PMOS `lp` is fine. The blocks here pass only wn and wp, so they need no
  change after the rename. All runs below used a copy with the parameter renamed, in a scratch folder, not committed.
- **Charge per edge read 0.2% high (exc).** Cause: `meas integ` of the ammeter current at
  0.1 ns steps integrates the edge spike by trapezoids, which does not match the simulator's own
  (gear) integration of the capacitors. Fix: a charge meter, a current-controlled current
  source copying the ammeter current into 1 pF, integrated by the same method as the sensor
  capacitors: error 0.013% at tt.
- **Charge meter lost its resolution at fast_hot.** Cause: the meter's 1e15 ohm DC path put
  the X leakage (about 0.3 pA) times 1e15 = 282 V on it at the operating point, so reltol left
  28 mV (28 fC) of resolution. Fix: 10 Gohm (a few mV at DC, 10 ms droop, 4e-5 in a window).
- **Non-overlap gap of only 0.33 to 0.45 ns (exc).** Cause: the phase generator's feedback
  went through two notac_inv, which switch in a fraction of a ns with their light load. Fix:
  long-channel (L = 6 um) delay inverters in the feedback only: gap 1.8 to 1.9 ns at all three
  corners.
- **Slow edges in the delay inverters** (third cut; doc/design-notes.md). Channel-level runs
  stopped at EXP edges, and a trap for invalid floating-point operations named the 0.4u/6u delay
  inverters in two of them (a weak hint: such traps fire in nearly every PSP instance). Each
  delay is now four notac_inv loaded with 25 fF MIMs, with sharp edges: gap 0.76 ns at tt,
  1.03 ns at slow_cold, 0.55 ns at fast_hot, settling 7.2 to 7.6 ns, charge error -0.013 % at tt
  (exc bench at each corner). Stops at EXP edges still occur.
- **Trim half step read -1.99 fF instead of -2.13 fF.** Cause: a bench artefact; the sweep
  steps a code every 200 ns, ten times the real rate, and the 100 ohm / 100 nF VEXC filter sagged
  about 1 mV (tau 10 us) over the 13 us sweep, so the last slot (the half step) saw a lower VEXC
  than the first. Fix: the trim bench drives EXP/EXN from bench sources (below). In the channel
  the mean VEXC current is about 1.2 uA (about 1.2 pF charged twice a 2 us period), a 0.12 mV drop
  in 100 ohm: a gain error of about 1e-4, common to signal and trim.
- **Trim sweep too slow with notac_exc as the driver.** Cause: notac_exc in the 13 us sweep took
  about 1 min 55 s at tt (the limit is 2 min). Fix: EXP and EXN from antiphase PULSE sources with
  2 ns edges through 300 ohm (about the exc switch resistance); notac_exc has its own bench.
  The sweep now takes 24 s at tt.

## Sizes and reasons

- notac_lsh: ratioed cross-coupled latch with current-limited (long, narrow) pull-ups:
  hv NMOS pull-downs 2u/0.45u (2 fingers), hv PMOS latch 0.4u/3u, output inverters
  1u/0.45u and 2u/0.4u. A scratch device run at F4: hv NMOS threshold (0.1 uA at 1u/0.45u)
  0.61 V, so 1.08 V leaves about 0.47 V; a 0.3u/2u hv PMOS still gives 21 uA at 3.6 V there,
  hence L = 3 um for the latch PMOS and a 2 um pull-down: at the trip point (drains at AVDD/2)
  the latch PMOS gives 17 uA against 66 uA for the pull-down at F4 (ratio 3.8; 8.8 at tt). The latch only charges its own node;
  the output stage drives the line.
- notac_lsh1: notac_lsh's latch and out inverter, device for device, without the outb inverter,
  for the nine channel-level controls whose complement at AVDD drives nothing (6 MOS against 8).
  No dummy load on b: which pull-down wins is a DC current ratio that no node capacitance enters,
  a lighter b only rises and falls sooner, and both latch nodes are held by an on device in
  either state. Its bench (lsh1) and rows lsh1_delay, lsh1_delay_f4 and lsh1_static are those of
  notac_lsh with one output.
- notac_exc: four notac_tg (to VEXC wn=4u wp=4u, to AVSS wn=4u wp=1u) driven by a
  break-before-make phase generator on AVDD (the first cut's two-NOR latch with slow feedback was
  replaced after it stopped channel runs: doc/design-notes.md); xrst notac_tg wn=0.5u wp=1u. On-resistance (a scratch run,
  schematic): to VEXC 0.50 k tt / 0.48 k slow_cold / 0.51 k fast_hot; to AVSS 0.35 k /
  0.31 k / 0.38 k; xrst 3.5 k / 3.1 k / 3.6 k at 0.5 V.
- notac_trim: unit Cu = cap_cmim 1.14u x 1.14u (2.13 fF from the model: 1.5 fF/um2 area plus
  40 aF/um perimeter); groups of 2^k repeated units; one half-step unit; bottom-plate switches
  notac_tg wn=0.5u wp=1u; seven notac_lsh. The trim capacitance on X is 65 Cu plus fixed wiring
  for every code (the far plates are always on a driven node), so the code does not move the gain.

## Excitation switch noise (hand estimate, not simulated)

The exc switches' thermal noise sets kT/C on EXP and EXN (about 1 pF each from the node):
about 64 uV rms at 27 C, whatever the on-resistance. Through C+ (or C-) and C1/(C1 + Cx) = 0.59
that is about 0.038 fC at S per node and per sampling instant; EXP and EXN, each sampled at az
opening and at cff opening, give about 0.075 fC rms a pulse at 27 C against the 0.19 fC per-pulse
allotment. This is an estimate for the noise bench, which should carry it as a term.
