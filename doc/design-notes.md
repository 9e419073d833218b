# NOTAC design notes

Each design failure met on the way, with its cause and fix. Figures are from the schematic
(estimated wire loads) unless a note says otherwise, each with the bench and corner that gave it
(`signoff sim signoff/notac.toml BENCH --corner C`, or a scratch copy of a deck where named).
Block notes: [OTA and core](notes-ota.md), [S/H and
comparator](notes-sh.md), [shifter, exciter and trim](notes-exc.md).

## Channel and benches

- **The switch cell did not elaborate.** notac_tg named its length parameters `ln`/`lp`;
  ngspice reads `l={ln}` as its natural-log function and stopped every deck that used the cell.
  Fix: the parameters are `lnm`/`lpm`.
- **An analog clock cost 100 timepoints a tick.** A 1 ms frame with the 8 MHz clock as a PULSE
  source through a kit buffer into the logic took 9.5 min with a handful of cells (1 ns maximum
  step) and 6.5 min with 100 ns (run: a scratch speed deck, tt). Cause: every clock edge is an
  analog breakpoint with a shrunken step after it. Fix: the clock reaches only the logic, so it is
  an XSPICE digital clock into d_cosim; the analog blocks never see it. Idle ticks then cost no
  timepoints (rows every 1 us, the maximum step).
- **d_cosim took its vectors most significant bit first.** The first wrapper ran with the clock on
  the wrong bit and nothing moved. Fix: the wrapper numbers its bits so that they read in the
  instance line's order (rtl/notac_ctrl_cosim.v).
- **The operating point of the whole channel did not converge** (gmin and source stepping
  failed, and the fallback left the references at 63% of their value). Cause: latches and the
  shifters' ratioed pairs have no DC solution that Newton finds from zero. Fix: the benches ramp
  AVDD and DVDD from 0 in 1 us, so the operating point is the trivial one, and release the logic's
  reset at 20 us when the bias has settled.
- **'Timestep too small' at the first excitation edges.** Three causes were found one after the
  other on the gain deck at tt:
  - a sensor copy fed by ideal voltage-controlled sources from EXP and EXN (a known-answer
    probe inside the channel deck) stopped the run at an EXP edge; the known answer moved to the
    exc bench, on the same sensor model;
  - a sensor model whose moving part was a capacitor fed by a source following
    dC/100 fF * V(EXP) did the same; the sensor is now linear capacitors only, eight 25 fF units
    moved between the EXP and EXN sides by bench switches while the logic holds X on VREF1;
  - the logic's output bridge drove the kit cells with a bare 0.3 ns ramp; a 2 kohm, 20 fF output
    stage between the bridge and each kit-cell pair stands for the logic's real drive;
  - with these, runs still stopped now and then at an EXP edge with 'trouble with node vexc',
    depending on the step history; see the solver note below for what was tried.
- **Solver settings of the channel-level decks.** reltol = 1e-4 (the blocks' setting) stopped at
  the first control edge after a long idle step; gear with reltol = 1e-3 passes. trtol had no
  effect with gear; chgtol = 1e-12 halved the timepoints (11,994 to 3,231 in 60 us of the gain
  deck) and moved OUT by 0.29 mV of 180 mV against the default (scratch copies of the gain deck,
  tt). Charge is conserved at every step whatever its size, so the held values do not drift with
  the looser step control.
- **The exciter's non-overlap latch.** The first exciter made its two phases with a cross-coupled
  NOR pair and slow feedback; in the channel it stopped runs at its first edge. It is now a
  break-before-make generator with no loop: a phase turns on only when the control and a slow copy
  of it agree (exc bench: gap 9 ns, charge per edge 249.97 fC against 250 fC, tt).
- **Tracking start kicked OUT with the previous sample** (found on the sh bench): opening shh
  before shb closed let T float to the old OUT level, and shs then put about 2 pC onto OUT. Fix in
  the logic: shb closes first (tick 11 of period N-1), shh opens at 12, shs closes at 13; a
  scratch run of that order gave 0.15 mV on the S/H input (sh bench deck, tt).
- **Runs still stopped at random excitation edges** after the fixes above, each at the instant a
  logic output changes, with 'trouble with node vexc' even when VEXC was isolated from the
  switches by 100 ohm (scratch copies of the gain deck, tt). Tried without success: reltol,
  abstol, vntol, trtol, pivtol, itl4, maxord = 1, KLU, rshunt from 1e9 to 1e12, a 1 ohm ESR and
  a smaller VEXC capacitor, NMOS-only excitation switches, smaller switches, the logic's outputs
  re-timed by XSPICE flip-flops, an internal clock in the Verilator model, and d_cosim's
  irreversible flag. With cshunt = 1e-14 (10 fF from every node to ground) the gain deck ran its
  400 us to the end once (ratio 2.001, span 0.920 V from +-half scale with Cf = 5.4 pF), but a
  channel run at imb = -50 fF still stopped at 29.6 us. Cause not found; open in signoff/pending.
- **Span 8% low with Cf = 5.4 pF.** The gain deck's complete run gave 0.460 V between +-half scale
  at N = 24 (0.920 V for the full span): Cx is larger than the plan's 4.2 pF once C1's bottom
  plate and the switch junctions are on X, and k*Gsf is 0.992. Fix: Cf = 4.97 pF (not yet rerun
  at the channel level).
- **A channel run is far too slow.** 194 us of the calibrated run took 12 minutes at tt (about
  3,000 timepoints a period, 5 ms each with some 400 PSP devices): the whole 3.39 ms run needs
  more than 3 hours on one thread, against the 8 minutes wanted. Each control edge costs some
  80 timepoints through kit cells, shifter and switch; the trim search's 576 periods at N = 96
  are 86% of the run. Open in signoff/pending; the bench's time limit keeps CI bounded.
- **The noise estimate referred to too large a signal.** The noise bench took Qs(FS) with X at
  4.2 pF while its own C_S term counted C1's bottom plate on X as well (118 fC against 111 fC).
  Fix: Qs(FS) over all of X (noise bench: 0.425 / 0.362 / 0.487 mg at tt / slow_cold /
  fast_hot, with Cf = 4.97 pF). The linearity deck's slope implies about 104 fC, so the figure may
  still be 6% low (signoff/pending).

- **The OTA's mirror side went dead in every slew.** The gain deck at tt stopped at 247.53 us in
  the OTA's slew after az closed (scratch run with the loads below): when az closes, S jumps by
  about 0.2 V and the input pair steers the whole tail to one side; with the tail equal to the
  fold sinks (22.5 uA each) the mirror-side cascode then carried no current at all, m1 and t1
  floated up towards AVDD, and when the slew ended the mirror came back on with a jump, after the
  step had grown to 25 ns (f1 fell from 0.42 to 0.27 V in the last accepted step). Fix: tail 20 uA
  against 22.5 uA sinks, so each fold branch keeps at least 2.5 uA in a full slew (OTA current
  unchanged, 58.2 uA at tt). No later stop came in a slew; whether this lowered the rate of
  stops overall is not shown (the stops that remain come at control edges, below). Cost: the
  pair's gm falls by 11%: noise 0.423 -> 0.432 mg at tt and 0.487 -> 0.495 mg at fast_hot (noise
  bench), DC gain 107.7 -> 105.4 dB (ota_dc, tt), phase margins 83.9 / 79.0 deg at tt (ota_loop),
  per-pulse settling 14 uV at tt (core_tran, limit 50 uV). (A trial with 25 uA sinks and the
  22.5 uA tail also ran past the slews but put the OTA at 63 uA, over its 60 uA budget.)
- **Estimated wire loads on internal nodes.** The OTA's fold, mirror, bias and boost nodes, the
  comparator's tail, pair drains, buffer and latch stack nodes, the exciter's phase nodes and NOR
  stack nodes, the shifters' outputs and every notac_inv output had no capacitance of their own
  in the schematic; each now has an estimated wire load (2 to 30 fF) named as such. Alone they
  did not stop the failures (the gain deck at tt then stopped at 247.53 instead of 243.53 us).
- **The exciter's long-channel delay inverters.** Run under a trap for invalid floating-point
  operations, two stopped channel-level runs named the 0.4u/6u delay inverters (XNDB, XPDD) at an
  EXP edge. Each delay is now four notac_inv with 25 fF MIM loads (sharp edges; gap 0.55 to
  1.03 ns over the corners, exc bench). Later runs showed that such traps fire in nearly every PSP
  instance all the time (1,217 reports from one run of the linearity deck at fast_hot, most of
  them in devices far from any edge), so a trap's first report is no evidence of where a stop
  begins; the change removes slow edges but is not shown to have cured anything.
- **Bias decoupling of the OTA's cascode gates raised the per-pulse settling error tenfold.**
  2 pF of MIM on cn (and 1 pF on cp and pb) against design review R5 gave 53 uV of settling error
  against 4.7 uV without (core_tran, tt; 25 uV with cp and pb alone): a stiff cascode gate no
  longer follows the fold node through Cgs in the slew, and the fold recovers more slowly. Not
  used; R5 stays open (stiffen the diode instead).
- **Power-up with the references up before the supplies** (design review R6). The references
  and bias currents now ramp with AVDD and DVDD. With a 1 us ramp and the 1 us maximum step the
  first run stopped at 0.43 us (NaN in a kit inverter of the trim pairs); with a 10 us ramp the
  linearity and channel decks stopped at 9.2 us (NaN in the OTA's XMP6 and XMN2, steps near
  1 us while the bias came up; the same with a pacing pulse of no flat top, which set no
  breakpoints in ngspice 45). Fix: a 10 us ramp and a pacing source whose corners every 50 ns keep
  the steps under 15 ns through the first 20 us (benches/rig.inc, about 1,700 timepoints); a
  40 us scratch run of the linearity deck at tt then went through the power-up.
- **The references' 10 us time constant corrupted the first conversion.** With the references
  ramped, 100 ohm with 100 nF settles within 1e-4 only some 90 us after the ramp; the first
  conversion at t = 20 us saw VREF2 rise during its integration, and the gain deck's ratio read
  1.918 (slow_cold) because its first N = 24 point was 3% high. Fix: the logic's reset is first
  released at t_rel = 120 us in all three channel-level decks.

- **The logic ran ahead of the analog side at clock edges.** In every stopped channel-level run
  without a timepoint at each clock edge, the last message before the stop was d_cosim's
  "XSPICE time is behind vtime" at the rising clock edge just before it: an analog step had
  crossed the edge, the logic had already moved, and the step was then cut short (d_cosim cannot
  step back; such events came about once a period). Fix: a bench source whose only breakpoints
  are the rising clock edges (benches/rig.inc), so an analog step ends on each edge. With it
  there were no such events; the stops did not go away (below). Cost: about 4 timepoints a tick
  in the idle part of a frame (the gain deck at tt: 408 -> 577 s of CPU).
- **Solver options that did not change a stop.** On the linearity deck at fast_hot, which stopped
  at 206.564 us: itl4 = 40 and 100, gmin = 1e-10 and a second cshunt line of 1e-13 stopped at the
  same instant (the gain deck at tt and fast_hot likewise with itl4 = 40 and 100: the NaN comes on
  the first attempt of the step, not after retries); d_cosim delay = 10 ns stopped sooner;
  reltol = 5e-4 and maxord = 1 ran past it (they change every step after the power-up, so one run
  proves nothing about the rate). 10 fF instead of 2 fF on the shifters' latch nodes: the gain
  deck at tt ran to its end, the linearity deck at fast_hot stopped at 454.3 us and the channel
  deck at tt, +50 fF at 586.8 us of its calibrated part.
- **What remains: stops at control edges.** With every fix above, the signoff run of CI on a
  clean clone (the committed decks; the nine of these runs that were also made as scratch runs
  gave the same figures and stopped at the same instants) gave, for the 20 channel-level runs:

  | deck | corner | condition | result |
  |---|---|---|---|
  | gain | tt / slow_cold / fast_hot | | ratio 2.0057 / 2.0044 / 2.0068, all to their end |
  | linearity | tt | | stopped at 491.567 us (tick 10, EXP falling, 4.5 ns after the clock edge) |
  | linearity | slow_cold / fast_hot | | 0.032 / 0.058 %FS |
  | channel | tt | imb -50 fF | offset -0.72 mV, span 1.0022 V, 96.6 uA, code 43, pre-trim -118.2 mV |
  | channel | tt | imb +50 fF | stopped at 199.567 us of the calibrated part (tick 10) |
  | channel | slow_cold | imb -50 / +50 fF | offset +9.58 / +3.96 mV, span 0.952 / 0.944 V, codes 43 / 21 |
  | channel | fast_hot | imb -50 / +50 fF | offset -1.85 / -3.75 mV, span 1.058 / 1.048 V, codes 44 / 18 |
  | channel | tt, samples 1 to 3 | imb -50 fF | offset -0.97 / -1.32 / -1.84 mV, span 1.002 V, code 43 |
  | channel | tt, sample 4 | imb -50 fF | stopped at 696.818 us of the calibrated part |
  | channel | tt, samples 1, 2 | imb +50 fF | offset +3.51 / +3.77 mV, span 0.993 / 0.994 V, code 20 |
  | channel | tt, samples 3, 4 | imb +50 fF | stopped at 829.442 and 867.443 us of the calibrated part |

  Every stop came 4.5 to 5.5 ns after a rising clock edge (the three traced at tick 10: EXP
  falling, az closed, the exciter's switches changing over), with every node NaN and no retry
  recovering:
  the kit's PSP has no Newton limiting, and ngspice starts a retried step of an OSDI device from
  its last iterate, so one NaN iterate ends the run. A trap for invalid floating-point operations
  does not locate it: such operations occur in nearly every PSP instance throughout a run.
  A calibrated channel run takes about 41 minutes of CPU (2,491 s at tt, -50 fF in a scratch run:
  289,000 timepoints and a million Newton iterations, 76 MB), against the 8 minutes wanted; the
  search's 576 periods at N = 96 are 86% of its conversions. The whole of .ci/run took 65 minutes
  on 8 cores.

## Open: where to look next for the channel-level failure
The stops that remain come at tick 10, while EXP falls with az closed. Not tried yet: a
transient limit on the step only in the first 10 ns after each control edge, the exciter's
switch sizes and its non-overlap gap (0.55 ns at fast_hot), and ngspice's debug output of the
matrix at the failing step. A scratch copy of the gain deck with the logic replaced by PWL
sources stopped the same way in the first cut (at 33.6 us, tt), before the fixes above.
