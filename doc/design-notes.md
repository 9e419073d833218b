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
- **What remained: stops at control edges** (cause and fix in the next section). With every fix above, the signoff run of CI on a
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

## The channel-level stops: a Newton retry from a failed iterate (design review R1)
- **Cause.** A diagnostic preloaded into ngspice (tools/osdiwatch.c) wraps the evaluation of every
  OSDI model and logs, per Newton iteration, the largest node voltage that the models are handed.
  In the channel deck at tt, imb +50 fF (calibrated part alone, stop at 161.57 us) the sequence
  was: a clock edge at 161.5625 us; steps growing after it to 1.1 ns and then 1.97 ns; on that
  step, 4.9 ns after the edge where the exciter's delayed phases switch, Newton did not converge
  within its iterations (iterates up to 11.6 V in the exciter's switches XP1B/XP2B); the step was
  cut to 0.29 ns, and the retry started from the last failed iterate, because ngspice hands OSDI
  models the previous iterate (CKTrhsOld) rather than a prediction from the accepted points as its
  built-in models use. From there the iterates ran to 20 V, 56 V, 5,080 V and on to NaN within
  five iterations, and every smaller retry stayed NaN. The stops in the channel run with its
  pre-trim part (199.567 us: NaN first in the trim's shifter XL4) and in the linearity deck at tt
  (491.567 us: the exciter's XP2A) came 5.23 ns after a clock edge, the same event. The kit's PSP
  has no Newton limiting, so nothing pulls such an iterate back.
- **Fix.** Keep the step short where the delayed consequences of a control edge come, so that
  Newton converges on the first attempt: benches/rig.inc copies each control the logic drives
  through XSPICE delays of 3 and 6 ns into bridges that ramp in 1.5 ns, which puts breakpoints at
  +3, +4.5, +6 and +7.5 ns after every control edge, and none while no control moves.
- **Runs** (scratch copies of the committed decks with only that change, tt, one thread each, six
  to eight runs on the machine): the channel deck at imb +50 fF, which stopped at 199.567 us of its
  calibrated part, ran to its end (pre-trim +131.2 mV, offset +4.14 mV, span 0.9935 V, 96.57 uA,
  code 20); at imb -50 fF it gave -118.1 mV, -0.69 mV, 1.0022 V, 96.57 uA, code 43 against -118.2,
  -0.72, 1.0022, 96.6, 43 before (offset moved by 0.03 mV, within the 0.2 mV allowed for a solver
  measure). Cost: 84 s and 17,400 timepoints for the pre-trim part, 1,886 s, 314,000 timepoints
  and 1.03 million Newton iterations for the calibrated part, 82 MB. The linearity deck at tt,
  which stopped at 491.567 us, ran to its end: 0.0373 %FS, 91,300 timepoints, 535 s. The gain
  deck at tt: ratio 2.00562 against 2.0057, 61,300 timepoints, 347 s against 577 s: the failed
  Newton attempts it no longer makes cost more than the added timepoints.
- **Tried with it and not used:** xtrtol = 7 (coarser steps through regenerative edges): the
  channel deck at tt, -50 fF stopped at 549.813 us, 0.5 ns after a clock edge.
- **cshunt removed.** The 10 fF that cshunt put on every node had been added against these stops;
  it also loaded X with 0.66 pF through the trim's 66 MIM top plates and took 6% off the span
  (design review R4, below). Without it and with Cf = 5.28 pF, the gain deck at tt ran to its end:
  0.20005 V/g at N = 24 (1.0003 V of span), ratio 2.00521, 53,000 timepoints, 330 s.

- **A second kind of stop, at fast_hot, 0.5 to 1.7 ns after a clock edge.** With the edge
  windows, cshunt removed and Cf = 5.28 pF, the channel deck at fast_hot stopped at 804.438 us
  (imb +50 fF) and 601.813 us (imb -50 fF) of the calibrated part; xtrtol = 7 at tt stopped the
  same way (549.813 us). Traced (tools/osdiwatch.c, fast_hot, +50 fF): a step of 1 ns from the
  clock edge and then one of 0.67 ns, on which Newton diverged at its first attempt from a
  converged point: the exciter's kit-cell output (a DVDD node) went to 3.97 V in the third
  iterate, the exciter's switches' nodes to 5.7, 8.3, 16.8, 51 V, and on to 1.7e5 V and NaN. The
  control inputs of the channel (kit-cell outputs into the shifters' input pairs) had no
  capacitance but gates. Two measures, each tried alone on that run, then both together:
  - 20 fF of estimated wire load on each of the channel's 32 control inputs (the nets from the
    logic's cells to the shifters are long): the run reached its end (offset -3.84 mV, span
    1.0547 V, code 18, 97.9 uA; 269,000 timepoints, 1,590 s). Kept, in notac_channel.
  - breakpoints also at +0.5, +1.0, +1.5 and +2.0 ns after each control edge: the run reached its
    end with the same figures within 0.02 mV (-3.82 mV, 1.0546 V; 290,000 timepoints, 1,659 s).
  - breakpoints at +1 and +2 ns alone: stopped at 848.438 us.
  - with the input loads, the mismatch run at tt, imb -50 fF, sample 4 stopped at 1,143.69 us in
    the same way (a 0.63 ns step 1.6 ns after a clock edge; iterates in the exciter's switches to
    58 V, then 1,217 V and on); with the input loads and the breakpoints at +0.5 to +2.0 ns it ran
    past that instant. Both measures are kept (benches/rig.inc, notac_channel); the breakpoints
    cost about 8% more timepoints.
- **In CI** (clean clone, .ci/run, 71 minutes on 8 cores): all 14 channel runs (three corners,
  imb +-50 fF, four mismatch samples each at tt), the three linearity and three gain runs reached
  their end: offsets after calibration -3.81 to +4.09 mV (mismatch -1.87 to +3.75 mV), span 0.943
  to 1.065 V, 94.9 to 97.9 uA, nonlinearity 0.029 to 0.057 %FS, gain ratio 2.0041 to 2.0064.
- **Without the clock-edge timepoints** (and with the edge windows), the channel deck at tt
  stopped within 140 to 280 us at both imbalances, 0.5 to 1 ns after clock edges: the clock-edge
  timepoints stay.
- **Cost at tt now** (edge windows, no cshunt, Cf = 5.28 pF; scratch runs, six to eight runs on
  the machine): the channel deck at imb +50 / -50 fF took 1,649 / 1,628 s of CPU (pre-trim part
  80 s and 14,400 timepoints; calibrated part 262,000 timepoints), 82 MB. Of a period's 250
  timepoints (gain deck, tt), about 210 fall in the three ticks after each EXP edge, where the OTA
  settles; the other ten ticks cost about 4 each. The channel run's cost stays above its target
  of then (signoff/pending, channel_runtime).

- **A decision of the channel deck was the solver's (ss, -40 C, AVDD 3.6 V).** At that crossing
  (DVDD 1.08 V, MIM and rppd wcs, imb +50 fF, drawn core extracted) the channel deck ended at code
  24 where 22 was due (+22.1 mV after calibration): the search's third trial held +64.5 mV and the
  comparator kept the bit, while the comparator bench at that corner resolves +-2 mV. **Cause:** the
  StrongARM's regeneration (outp from 3.6 to 1.7 V) fell inside one step of about 0.29 ns; the edge
  windows follow the logic's edge, and the comparator's own clock h_cmp comes later, through its
  shifter (1.6 ns to 0.3 V at tt in the gain deck; the shifter's bench gives 3.4 to 3.8 ns to
  mid-swing into 100 fF). **Fix:** benches/rig.inc runs a ring of two XSPICE events (toggling every
  40 ps into a bridge that ramps in 40 ps: a breakpoint every 40 ps, steps under 20 ps after each)
  from the logic's c_cmp rising edge to 5 ns after h_cmp passes 0.3 V, at most 15 ns; nothing
  while the comparator is idle. The ring's first events are taken up once an analog step ends
  past them: in the gain deck at tt 1.2 ns after the logic's edge (the edge windows' +1 ns
  breakpoint), 0.4 ns before h_cmp passed 0.3 V. Regeneration at the slowest crossing (ss, -40 C, AVDD 3.0 V, clock
  edge 1.5 ns; the comparator alone, scratch run with 5 ps steps) ends 1.7 to 2.5 ns after the
  clock passes 0.3 V for 10 mV down to 0.1 mV; buffers and latch follow within 3 ns.
  **Guard:** benches/channel_post.py reads VOUT - VREFOUT at the last record sample before each of
  the search's six comparator edges (l_cmp, now in the deck's record) and the latched code (bit
  5 - k is trial k's answer), fails the run where a decision disagrees with a held value more than
  10 mV from zero, and prints search_margin_mv, the smallest signed margin (no row judges it).
  - Gain deck at tt (scratch copies of the committed deck with `rusage all`, drawn core
    extracted, one after the other with other runs on the machine): before / after 57,022 / 59,504 timepoints
    (51,921 / 54,409 accepted), 191,304 / 198,057 Newton iterations, 398 / 419 s of CPU; the four
    held values -258.2236, +241.8843, -510.9721, +478.1033 mV against -258.2236, +241.8844,
    -510.9718, +478.1033 mV. Through each regeneration (|outp - outn| from 10 to 90% of AVDD)
    7 timepoints with steps up to 245 ps before, 64 to 69 with steps up to 21 ps after; about 580
    timepoints a decision in all. The same scratch gain deck at ss, -40 C, AVDD 3.6 V (slow_cold
    with --at vdd=3.6): 54,115 accepted timepoints, 194,267 Newton iterations, 701 s; h_cmp passes
    0.3 V 1.84 ns after the logic's edge, the ring's steps run from +1.04 to +7.0 ns, and each
    regeneration takes 49 to 55 steps of at most 21 ps.
  - The comparator bench (benches/comp.sp) was checked and left as it is: its clock is a source
    with 2 ns edges and the deck has no XSPICE part, so its truncation-error control (trtol 7,
    reltol 1e-4) takes 30 or more steps of 15 to 60 ps through each regeneration (ss, -40 C, AVDD
    3.6 V, scratch run). The same ring on its clock (XSPICE parts cut trtol to 1) stopped its
    offset run at 31.1 us on 'timestep too small': not used.
  - The crossing is a make target (`make channel-crossing`, report in the results folder,
    "The channel at ss, -40 C, AVDD 3.6 V"). The committed channel deck there at imb +50 fF, drawn
    core extracted, with the ring and the guard (its command, started before the commit that
    holds them, from the same sources but for comments): code 22, offset +0.243 mV, span
    0.94176 V, pre-trim +109.73 mV, 96.69 uA, 47 minutes of wall clock; trial 3 held +64.47 mV
    and cleared its bit; the search's held values +403.4, -274.6, +64.5, -105.1, -20.3, +22.1 mV,
    smallest margin 20.25 mV. At imb -50 fF (`make channel-crossing`'s script, from commit 15d7cdd
    with the same changes not yet committed; 49 minutes of wall clock, CPU 2,951 s for signoff sim
    and its run): code 43, offset -5.097 mV, span 0.95008 V, pre-trim -126.68 mV, 96.69 uA; held
    values -511.8, +172.6, -169.5, +1.67, -83.9, -41.2 mV, every decision with its sign, smallest
    margin 1.67 mV (trial 4, inside the 10 mV band where either answer is allowed).
    On the channel as it now stands (merged extraction, notac_lsh1, KLU, the power-up pacing on the
    clock's grid; `make channel-crossing` from commit 4b0220a, both imbalances at once, 14 minutes
    of wall clock each, 1,682 s of CPU for the two): imb +50 fF code 22, offset +0.335 mV, span
    0.94174 V, smallest margin 19.89 mV; imb -50 fF code 43, offset -5.001 mV, span 0.95007 V,
    smallest margin 2.02 mV (inside the 10 mV band); no run logged a problem.

## The channel run's cost
Scratch copies of the committed decks, changed only as said, `signoff sim` at the corner named,
one thread a run; CPU from the run's own accounting (`rusage`) or from the process. Every figure
here is from the drawn core's extraction.

- **What made the runs slower on the drawn core.** The gain deck at tt, four copies at once on an
  otherwise idle machine: 573 s of CPU as committed; 572 s without the 5 pF decoupling on EXP and
  EXN; 550 s without the auto-zero load notac_azl; 454 s with the schematic core (ratio 2.00494
  against 1.97779). The timepoints are the same within 3% (56,300 records each): the extraction
  costs about 26% more a timepoint, its notac_core having 114 MOS devices (a device a finger)
  against the schematic's 34. Neither R2 measure is the main cause (the auto-zero load about 4%).
  A channel run took 44 minutes of CPU here (below) against the 27 to 30 minutes of the schematic
  runs before the core was drawn: the 26% and the 4%, and the rest not accounted for (other runs
  on the machine, another machine).
- **Where a run's timepoints went.** The channel deck at tt, imb -50 fF, as committed before this
  change: 2,632 s of CPU, 315,400 timepoints and 1.02 million Newton iterations (pre-trim part
  15,900 and 126 s), 112 MB. About 90,000 of the calibrated part's 299,500 timepoints fell in the
  idle part of its three frames: a frame at N = 24 converts for 54.5 us and then holds for 945 us
  with every control static, and the clock-edge timepoints (benches/rig.inc, "The logic ran ahead
  of the analog side at clock edges" above) cost about 4 timepoints on every one of those 7,564
  idle ticks (about 90,000 by that count; the calibrated part lost 65,300 once they were stopped,
  the idle part then taking steps of up to 1 us).
- **Fix 1: clock-edge timepoints only where a control may move.** In benches/channel.sp the
  `.control` block stops the run (`stop when`) 60 us into each frame, turns the source of the
  clock-edge timepoints flat with `alter` and resumes; frames 2 and 3 get their own sources,
  which start on the clock edge 2 us (to the tick) before their frame begins (VBP2, VBP3). The instants
  follow from the frame timing, which the deck already checks to 0.5 us after the run. In
  benches/rig.inc the timepoints start 2 us before the logic's reset is released (t_rel, which
  every deck sets): while rst_n is low every output of the logic is static.
  - Tried first and not used: a breakpoint from the logic's own output (a bit of the d_cosim
    wrapper that toggled on every clock edge while the logic was active, through a bridge). The
    logic ran ahead of the analog side again, "XSPICE time is behind vtime" about once a period
    (51 times in frame 1's conversion): a breakpoint must be known before the analog
    step reaches the edge, and one set by the logic is known only once the edge has been
    processed.
  - Frames deck (scratch: frames at N = 24 with the trim forced, 2.25 ms, tt, imb -50 fF): 102,533
    timepoints and 652 s with a timepoint on every edge, 33,372 and 344 s with them stopped in
    frame 1's idle part; the held value at the start and the end of frames 1 and 2 moved by at
    most 0.0008 mV (-133.7078 against -133.7081 mV at the end of frame 1).
  - The later start before t_rel: the gain deck at tt 61,374 -> 57,022 timepoints, ratio
    unchanged (1.97772); the channel deck's pre-trim part at slow_cold 16,001 -> 11,669
    timepoints, held value -124.6802 -> -124.6801 mV.
- **Fix 2: the logic's output drivers as sources.** benches/rig.inc drove each of the 16 controls
  through a kit cell pair on DVDD (sg13g2_buf_1 and sg13g2_inv_1): 96 PSP devices of the deck's
  about 450, evaluated at every Newton iteration while they switch a few times a period at most.
  They became, for each control, a true and a complement source at the logic's level scaled by
  DVDD (so they follow the supply through the power-up) behind 2 kohm, about the cells' output
  resistance; with the channel's 20 fF of wire load on each control input the edges take about
  0.4 ns. Gain deck: at tt 553 -> 469 s of CPU (62,160 -> 61,374 timepoints), the four held
  values within 0.113 mV (+half scale at N = 48: 478.2167 -> 478.1036 mV); at fast_hot 591 -> 473
  s, within 0.061 mV. The channel's own circuit is unchanged; the level shifters' bench (lsh)
  keeps its kit cells. At slow_cold (the gain deck after the boost bias change, 2026-12-24: a
  signoff sim run and a copy of its run folder with the 16 kit-cell pairs, sg13g2_stdcell's
  netlists, in place of the sources): held values -242.5296 / 230.1774 / -480.0181 / 455.2711 mV
  with sources against -242.5258 / 230.2271 / -480.0556 / 455.3198 mV with kit cells, within
  0.049 mV; ratio 1.97858 against 1.97857; 54,580 against 55,175 timepoints.
- **The channel deck with both fixes** (seven runs on the machine; the later start before t_rel
  not yet in): at tt, imb -50 fF 1,707 s of CPU (-35%), 250,200 timepoints, 112 MB; pre-trim
  -133.7389 mV (-133.7084 before), offset after calibration -5.1610 mV (-5.1226), span 1.00521 V
  (1.00526), code 44 (44), 96.526 uA (96.527): every held value within 0.04 mV. The other
  corners, one run each:

  | Corner, imb | CPU (s) | Pre-trim (mV) | Offset (mV) | Span (V) | Code | AVDD (uA) |
  |---|---|---|---|---|---|---|
  | tt, -50 fF | 1,707 | -133.739 | -5.161 | 1.00521 | 44 | 96.53 |
  | tt, +50 fF | 1,711 | +116.256 | -0.416 | 0.99587 | 21 | 96.53 |
  | slow_cold, -50 fF | 2,545 | -124.680 | -3.108 | 0.95014 | 43 | 94.86 |
  | slow_cold, +50 fF | 2,533 | +111.708 | +2.230 | 0.94180 | 22 | 94.86 |
  | fast_hot, -50 fF | 1,812 | -143.963 | +0.695 | 1.06673 | 46 | 97.94 |
  | fast_hot, +50 fF | 1,740 | +121.208 | -1.415 | 1.05623 | 20 | 97.95 |

  Every run reached its end; none logged "XSPICE time is behind vtime".
- **Why slow_cold is 50% slower.** Its timepoints and Newton iterations are those of tt (pre-trim
  part: 16,001 and 45,801 against 15,927 and 45,568), but the sparse solver's factorisation took
  40.6 s against 8.4 s: at -40 C it reorders the matrix far more often. KLU (`.option klu`) took
  the pre-trim part at slow_cold from 138.5 to 76.5 s (factorisation 38.9 -> 5.7 s), and moved its
  held value by 0.39 mV (-124.6801 -> -125.0676 mV; at tt and fast_hot by 0.001 mV): more than the
  0.2 mV allowed for a solver measure, so it is not used. Which of the two answers is nearer is
  not known; the difference itself says the matrix at -40 C is ill-conditioned (nodes held by
  nothing but off devices).
- **Levers tried on the gain deck at tt and not used** (four copies at once): chgtol = 1e-11
  instead of 1e-12: 48,182 timepoints and 427 s against 62,160 and 553 s, but the held value at
  +half scale, N = 48 moved by 0.27 mV (478.2167 -> 477.9475 mV); `set xtrtol=2`: 55,855
  timepoints, 487 s, held values within 0.037 mV, not used because xtrtol = 7 stopped every full
  channel run (above) and a 10% gain does not pay for a stop at a corner not yet run with it;
  reltol = 2e-3: stopped at 243.3 us on 'timestep too small'.
- **What is left.** The search's six trials at N = 96 are 576 of the run's 672 excitation periods
  and now about 80% of its timepoints, of which most fall where the OTA settles after each EXP
  edge; a calibrated run stays above the 15 minutes of CPU asked for (28 to 42 minutes), so the
  whole of `.ci/run` stays above 60 minutes on 8 cores (signoff/pending, channel_runtime).
- **The drawn core's parallel devices merged.** Magic writes the drawn core a device a finger:
  114 MOS and 101 cap_cmim, 36 of them shorted dummies, each cap_cmim with an internal node (the
  kit's subcircuit puts 55 mohm in series with the top plate). `make extracted` runs Magic's
  extraction (`signoff extract`) and tools/merge_extraction.py, which writes the same circuit with
  34 MOS and 3 MIM (build/extracted/notac_core_merged.spice, simulated by the channel's
  configuration through `extracted`): MOS that share d, g, s, b, model and l become one device of
  the summed w, as, ad, ps, pd with ng the number of fingers (the kit passes w and nf = ng to PSP,
  which takes w/nf as the finger width, and as, ad, ps, pd as given); the kit's PSP cards have
  swjunasym = 0, so a finger drawn with d and s the other way round joins its group with its
  junction areas and perimeters exchanged, and each net keeps its own. MIMs on the same two plates
  become one cap_cmim of the summed area and perimeter (w + l = P/2, w*l = A; the kit's cap_cmim is
  CJ*w*l + CJSW*2*(w + l), so C1 becomes 742.46 x 5.541 um and Cf 654.45 x 5.547 um, shapes that
  only the simulation holds). Shorted dummies are dropped; every wiring capacitance stays (156
  capacitors, none between the same two nets). The core's own configuration stays on Magic's
  netlist. Gain deck at tt, scratch copy with `rusage all` after `tran`, the two runs side by side
  (load average about 6 on the 8 cores), extracted core:

  | Core netlist | Equations | Timepoints | Newton iterations | CPU (s) | Held -hs/+hs N=24 (mV) | Held -hs/+hs N=48 (mV) | Ratio |
  |---|---|---|---|---|---|---|---|
  | Magic's | 3,245 | 57,022 | 191,304 | 394.6 | -258.2236 / 241.8843 | -510.9721 / 478.1033 | 1.97772 |
  | merged | 2,587 | 57,181 | 191,870 | 293.9 | -258.2237 / 241.8858 | -510.9752 / 478.1047 | 1.97773 |

  25.5% less CPU at the same timepoints and iterations (5.14 against 6.92 ms a timepoint), every
  held value within 0.0031 mV. The kit's mismatch scales with a device's area (delvto and
  factuo with 1/sqrt(m*l*w), the MIM's with 1/sqrt(w*l)), so a merged device draws the sigma of
  its fingers together; its width and length terms (3 nm) are one draw a device, as for the
  schematic's multi-finger devices. The fixed-seed mismatch samples draw anew: a merged device is
  one draw where Magic's fingers were several, so a sample's figures move against the same sample
  on Magic's netlist while their spread does not.
  The core's own configuration (Magic's netlist) and a scratch copy of it with the merged netlist
  as `extracted`, `signoff run` of each: drc, lvs, pex and spec pass in both, with 1,075 fF of
  wiring in each netlist; the row's phase margin while integrating is 82.9653 against 82.9652 deg
  at slow_cold (the worst corner), 84.271 against 84.277 deg at most.

## Where a search trial's timepoints go, and the referee of the solver settings
Scratch copies of the committed decks, `signoff sim` at the corner named, one thread a run,
drawn core from Magic's extraction (before the merge above), figures from ngspice's own
accounting (`rusage all` after `tran`) or from the raw time vector.

- **Timepoints per tick of the period.** A scratch copy of the channel deck with the search from
  the start (trim_force = 0) ran to 520 us, the power-up and the first two trials at N = 96, and
  wrote its raw time vector (no `linearize`); notac/timepoints.py counts each accepted timepoint
  against its tick of the excitation period (EXP rises on tick 2) and splits it into the first
  8 ns after the tick's clock edge (where the edge windows of the bench rig put their
  breakpoints) and the rest of the tick. First trial (96 periods), mean timepoints a period:

  | Tick | Controls switching | tt: edge window / rest | slow_cold: edge window / rest |
  |---|---|---|---|
  | 0 | az opens | 32.1 / 7.0 | 30.9 / 7.0 |
  | 1 | cff closes | 29.0 / 8.4 | 29.5 / 8.8 |
  | 2 | EXP rises | 39.5 / 16.0 | 37.6 / 18.0 |
  | 3 to 7 | none | 7.0 / 15.0 (all five) | 6.9 / 15.8 |
  | 8 | cff opens (shb in the last period) | 31.4 / 6.2 | 30.6 / 7.0 |
  | 9 | az closes (shs) | 28.9 / 9.2 | 30.6 / 8.9 |
  | 10 | EXP falls (shh) | 39.6 / 18.9 | 40.1 / 19.9 |
  | 11 to 13 | the last period's cff, az, EXP | 6.9 / 9.4 (all three) | 7.3 / 10.3 |
  | 14, 15 | none | 3.0 / 6.1 | 3.0 / 6.3 |
  | period | | 217.5 / 96.1 = 313.6 | 216.4 / 102.0 = 318.4 |

  A trial holds 30,500 timepoints at tt (30,971 at slow_cold), 408 of them outside its periods
  (reset, sampling, comparison); the two-trial run took 592 s of CPU at tt and 831 s at slow_cold.
  The six ticks where a control moves take 81% of a period's timepoints, about 30 to 40 in each
  8 ns window and 6 to 19 after it (the OTA settling after an EXP edge); the seven idle ticks take
  about 4.5 each (the clock-edge timepoint and the steps that restart after it), 10% of the period.
- **How much of the windows is the circuit's own.** The pre-trim part at tt without the edge
  windows (scratch: rig.inc's four window groups taken out) took 9,678 timepoints and 70.4 s
  against 11,586 and 81.3 s: the windows cost 16% of the timepoints; the rest of the 30 to 40
  timepoints at each edge are the steps the circuit's switching itself needs. The windows stay
  (without them the runs stopped, "The channel-level stops" above). Tried in their place and not
  kept: each control's edge through a bridge into an RC of 2.5 ns (1.5 ns) with 1 nF, so that the
  step is held short by the truncation error of an exponential rather than by breakpoints: 12,814
  (12,418) timepoints and 116.8 (102.1) s, more than the windows.
- **The referee.** The gain deck and the channel deck's pre-trim part at reltol 1e-4 with the
  default chgtol (1e-14), under the sparse solver and under KLU, against the committed settings
  (reltol 1e-3, chgtol 1e-12) under each. Held values in mV (pre-trim: the held value at imb -50
  fF, trim 32; gain: -hs and +hs at N = 24, -hs and +hs at N = 48):

  | Deck, corner | Settings | Sparse | KLU | Timepoints / iterations (sparse) |
  |---|---|---|---|---|
  | pre-trim, tt | referee | -133.6694 | -133.6691 | |
  | pre-trim, tt | committed | -133.7388 | -133.7393 | 11,586 / 36,880 |
  | pre-trim, slow_cold | referee | -124.6559 | -125.0435 | |
  | pre-trim, slow_cold | committed | -124.6801 | -125.0676 | 11,669 / 37,081 |
  | pre-trim, slow_cold | committed, abstol 1e-15 | -124.6569 | -125.0447 | 11,666 / 38,122 |
  | gain, tt | referee | -258.1509 / 241.9572 / -510.8566 / 478.1991 | -258.1512 / 241.9573 / -510.8573 / 478.1989 | 275,477 / 811,951 |
  | gain, tt | committed | -258.2236 / 241.8843 / -510.9721 / 478.1033 | | 57,022 / 191,304 |

  The gain deck at slow_cold was not run on this tree; it was run on the channel as it now stands
  ("The referee on the channel as it now stands", below).

  The project's rule for a solver measure: **every held value within 0.3 mV of the referee (the
  same deck at reltol 1e-4 and the default chgtol) under the same solver, at tt and slow_cold.**
  The committed settings hold it: 0.070 mV on the pre-trim part, at most 0.115 mV on the gain
  deck at tt, 0.024 mV at slow_cold.
- **KLU at slow_cold: the referee does not decide between the solvers.** At tt the two agree
  within 0.0007 mV at either tolerance; at slow_cold they keep the same 0.39 mV apart at the
  referee's tolerance and at an abstol a thousand times smaller, so the split is not a Newton
  tolerance but the linear solve itself. Both runs written with every node at each microsecond
  (scratch, pre-trim at slow_cold, committed settings) show where: the comparator's SR latch
  (q, qb and the stack nodes nq, nb) powers up in opposite states under the two solvers and keeps
  them until its first decision (the logic reads comp only in a decision tick, so no control
  differs); the exciter's stack node p1x differs by 36 to 45 mV while idle; and while the channel
  converts, Cf's free plate P drifts apart by 0.033 mV every 4 us (a difference of about 46 fA
  into 5.5 pF) and X by 0.011 mV, both held by nothing but off switches for most of each period
  and the S/H's plate B by 0.0007 mV/us in hold. VOUT takes P's 0.39 mV at the sampling. At -40 C
  the off switches conduct so little that these nodes' currents are set by the rounding of a
  matrix whose conductances span the 1 ohm of the reference decoupling to the off switches; a
  finer tolerance cannot say which rounding is nearer. KLU would take the pre-trim part at
  slow_cold from 116.5 to 76.4 s of analysis (and tt from 81.3 to 76.7 s), but the 0.39 mV is
  more than the rule allows against the sparse referee, so the decks kept the sparse solver then.
  Giving P, X and B a conductance would be the leak that the integrator must not have. On the
  channel as it now stands (merged extraction, notac_lsh1, the comparator's edge timepoints) the
  split is 0.083 mV and the decks use KLU ("KLU in the channel-level decks", below).
- **A coarser charge tolerance in the search only: not possible in one transient.** ngspice
  copies its options into the circuit when an analysis starts: an `option chgtol=...` (or reltol)
  between `stop` and `resume` does not reach the running transient (an RC with a 10 MHz sine,
  reltol 1e-4 to 1e-2 at 5 us: 2,794 timepoints with or without the change), and the search and
  the frames cannot be split into two transients without restarting the logic.
- **Single-output level shifters (notac_lsh1).** The nine channel-level shifters (XLEXC ...
  XLCMP) drove a complement at AVDD (hb_*) that no block used. notac_lsh1 is notac_lsh's latch and
  out inverter without the outb inverter: 6 MOS against 8, 18 of the channel's 370 MOS fewer; the
  trim keeps its seven notac_lsh, which use both outputs. No load stands in for the missing gate on
  latch node b (reasons beside the device; "Notes: level shifter, excitation block and trim array",
  section "Sizes and reasons"). Gain deck at tt, `--samples 0`, scratch copies with `.option acct`
  and `rusage all` added, one run at a time from this worker with five to seven runs on the
  machine; leaf blocks from their schematics, notac_core from its extraction. Starting commit
  (15d7cdd) against notac_lsh1:

  | Gain deck, tt | notac_lsh | notac_lsh1 |
  |---|---|---|
  | Circuit equations | 3,245 | 3,110 |
  | Timepoints (accepted, rejected) | 57,022 (51,921, 4,420) | 56,229 (50,915, 4,503) |
  | Newton iterations | 191,304 | 177,216 (-7.4%) |
  | CPU, analysis (device load) | 412.6 s (339.8 s) | 371.6 s (306.0 s), -9.9% |
  | Held at -half scale, N = 24 (mV) | -258.2236 | -258.1916 |
  | Held at +half scale, N = 24 (mV) | +241.8843 | +241.8458 |
  | Held at -half scale, N = 48 (mV) | -510.9721 | -510.9154 |
  | Held at +half scale, N = 48 (mV) | +478.1033 | +477.9498 |
  | Ratio | 1.97772 | 1.97758 |

  Held values are VOUT - VREFOUT 10 us after each drdy; the largest move is 0.154 mV (+half scale,
  N = 48), within the 0.3 mV set for this change. A second run of the
  starting commit (without `rusage`) gave the same four values to 0.0001 mV. The lever is worth
  about 10% of the gain run's CPU, not the factor of three asked of the channel-level runs.
  The lsh1 bench (schematic): largest delay 3.45 ns at tt, 3.52 ns at slow_cold, 3.37 ns at
  fast_hot (notac_lsh's out: 3.60, 3.75, 3.47 ns); at the F4 crossing (ss, -40 C, DVDD 1.08 V,
  AVDD 3.6 V, 20 samples, `make lsh1-cross`) 2.99 to 3.07 ns against notac_lsh's out 3.26 to 3.37
  ns; static AVDD current at most 0.134 nA (fast_hot). Out's rising delay is within 0.01 ns of
  notac_lsh's; its falling delay is 0.15 to 0.3 ns shorter, b being lighter.
  The channel deck at tt, imb -50 fF (scratch copy with `.option acct` and `rusage all`, same
  machine) finished with notac_lsh1: 224,163 timepoints, 733,694 Newton iterations and 1,865 s of
  analysis in the accounting printed after the run; pre-trim -133.71 mV, offset after calibration
  -5.1536 mV, span 1.0051 V, code 44, 96.51 uA, no "XSPICE time is behind vtime". The starting
  commit's channel deck was not run here, so these are no measure of the lever against it.
- **The channel as it now stands: where a trial's timepoints go after the levers.** The same
  scratch trial deck (the committed channel deck with trim_force = 0, to 520 us, raw time vector;
  merged extraction, notac_lsh1, the comparator's edge timepoints, sparse solver as committed
  before KLU), `signoff sim` at tt and slow_cold, imb -50 fF, both at once with three to five
  other runs on the machine; trial 1 counted from t_rel (120 us) to 317.81 us, 0.5 us after its
  comparator edge. Mean timepoints a period:

  | Tick | Controls switching | tt: edge window / rest | slow_cold: edge window / rest |
  |---|---|---|---|
  | 0 | az opens | 29.4 / 6.8 | 28.4 / 7.0 |
  | 1 | cff closes | 27.8 / 9.6 | 27.5 / 9.8 |
  | 2 | EXP rises | 38.5 / 16.0 | 37.5 / 18.0 |
  | 3 to 7 | none | 7.0 / 15.0 (all five) | 7.1 / 15.8 |
  | 8 | cff opens (shb in the last period) | 29.6 / 7.0 | 28.6 / 7.0 |
  | 9 | az closes (shs) | 27.6 / 8.9 | 29.0 / 9.1 |
  | 10 | EXP falls (shh) | 38.5 / 19.0 | 37.5 / 19.9 |
  | 11 to 13 | the last period's cff, az, EXP | 6.8 / 9.4 (all three) | 7.2 / 9.9 |
  | 14, 15 | none | 2.9 / 6.1 | 3.1 / 6.3 |
  | period | | 208.1 / 97.8 = 305.9 | 206.0 / 102.6 = 308.6 |

  Trial 1 holds 30,329 timepoints at tt (30,600 at slow_cold), 962 (971) of them outside its
  periods (the conversion reset, the sampling, the comparison with the ring of the comparator's
  edge timepoints); trial 2 305.9 -> 307.3 and 308.6 -> 306.5 a period. The run took 70,014
  timepoints, 224,684 Newton iterations and 233 s of analysis at tt, 69,779, 220,080 and 398 s at
  slow_cold (sparse factorisation 18 s against 140 s). Against the table before the levers the
  edge windows of the six switching ticks lost 1 to 3 timepoints each and the idle ticks are as
  they were; what the levers took is cost a timepoint (fewer equations, fewer devices), not
  timepoints.
- **Clock-edge timepoints only on the ticks where the logic switches: not tried.** The ten ticks
  with no control moving cost about 4.5 timepoints each, 47 of a period's 306 (15%). Their
  timepoint comes from rig.inc's VBP, a source with an edge on every tick; leaving out the idle
  ticks needs the logic's schedule a tick ahead, since a breakpoint that the logic sets itself is
  known only after the edge ("Fix 1" above). The logic's schedule is a frame's (the search's
  periods all alike), so such a source would be a copy of the controller's timing in the bench,
  one more thing to keep in step with rtl/notac_ctrl.sv, for at most 15% of the timepoints.
- **The referee on the channel as it now stands.** As above, on the merged extraction with
  notac_lsh1 and the comparator's edge timepoints: held values in mV (pre-trim: imb -50 fF, trim
  32; gain: -hs / +hs at N = 24, -hs / +hs at N = 48).

  | Deck, corner | Settings | Sparse | KLU |
  |---|---|---|---|
  | pre-trim, tt | referee | -133.6706 | -133.6706 |
  | pre-trim, tt | committed | -133.7084 | -133.7083 |
  | pre-trim, slow_cold | referee | -124.6574 | -124.7405 |
  | pre-trim, slow_cold | committed | -124.7052 | -124.7882 |
  | gain, tt | referee | -258.1525 / 241.9569 / -510.8594 / 478.1970 | -258.1525 / 241.9570 / -510.8594 / 478.1968 |
  | gain, tt | committed | -258.1936 / 241.8459 / -510.9186 / 477.9573 | -258.1937 / 241.8460 / -510.9184 / 477.9574 |
  | gain, slow_cold | referee | -242.4031 / 230.5380 / -479.9323 / 456.0469 | -242.4848 / 230.4489 / -480.0922 / 455.8687 |
  | gain, slow_cold | committed | -242.4496 / 230.4349 / -479.9995 / 455.8487 | -242.5312 / 230.3458 / -480.1595 / 455.6696 |

  Against the referee under the same solver the committed settings hold the rule under both:
  sparse 0.038 / 0.048 mV (pre-trim tt / slow_cold), at most 0.240 / 0.198 mV (gain tt /
  slow_cold); KLU 0.038 / 0.048 mV and 0.239 / 0.199 mV. The two referees agree at tt within
  0.0002 mV and differ at slow_cold by 0.083 mV (pre-trim) and 0.082 to 0.178 mV (gain): the
  split of the linear solve at -40 C (above), smaller than on the tree before the levers, and
  not a matter of tolerance. Across the solvers, KLU's committed values lie within 0.131 mV of the
  sparse referee on the pre-trim part and 0.128 / 0.192 / 0.227 / 0.377 mV on the gain deck at
  slow_cold (the last, +half scale at N = 48, more than 0.3 mV), sparse's within 0.038 mV
  (pre-trim) and 0.093 mV (gain) of the KLU referee at slow_cold. Timepoints / Newton iterations: pre-trim referee 43,759 (tt) and 47,134
  (slow_cold) against about 11,950 committed; gain referee 245,890 / 719,369 (tt, sparse),
  265,769 / 782,967 (slow_cold, sparse) against 58,894 / 183,943 and 58,502 / 180,052 committed.
  Every referee run logged one "XSPICE time is behind vtime", at about 61 ns (the first clock
  edge, the supplies ramping and rst_n low, every output of the logic static); the committed
  runs logged none. Runs: scratch copies of the committed decks with `rusage all`, `signoff sim`
  one thread a run, in two sessions of 2026-12-24 with five to eight runs on the machine (the
  CPU of a run here moved by up to a factor of two with the load, so run costs are compared by
  timepoints and iterations or between runs made side by side).
- **KLU in the channel-level decks (kept).** With the split at slow_cold down to 0.083 mV on the
  pre-trim part and every held value within 0.3 mV of the referee under KLU, the channel, gain
  and linearity decks and the model bench's transistor conversion run KLU at every corner (never
  the noise bench's .noise). The channel deck with KLU (scratch copy with `rusage all`, imb -50
  fF, the three runs at once with two to four other runs on the machine):

  | Corner | CPU (s) | Timepoints (pre-trim + calibrated) | Newton iterations | Pre-trim (mV) | Offset (mV) | Span (V) | Code | Search margin (mV) |
  |---|---|---|---|---|---|---|---|---|
  | tt | 780 | 11,988 + 208,291 | 717,325 | -133.7083 | -5.1551 | 1.00510 | 44 | 0.827 |
  | slow_cold | 791 | 11,923 + 204,928 | 703,137 | -124.7882 | -3.2042 | 0.95012 | 43 | 8.896 |
  | fast_hot | 801 | 11,948 + 206,906 | 725,973 | -143.8987 | +0.6921 | 1.06667 | 46 | 16.969 |

  Sparse at the same tree (scratch, the session before, eight runs on the machine): 1,547 s at tt
  and 2,315 s at slow_cold; offset -5.1546 and -3.1211 mV, span 1.0051 and 0.95014 V, codes 44 and
  43. Side by side at tt (the committed deck before and after the change, started together, with
  three other runs on the machine):
  867 s with KLU against 897 s with the sparse solver, the same timepoints (220,279 against
  220,280) and Newton iterations (717,325 against 717,321), the same held values (offset -5.1551
  against -5.1546 mV): at tt KLU saves about 3%. At slow_cold the trial deck's sparse
  factorisation took 140 of its 398 s of analysis (tt: 18 of 233 s), which KLU takes away: about
  1,500 s of CPU for a sparse channel run at slow_cold by that ratio, about 790 s with KLU.
  The three corners now cost the same; slow_cold's factorisation went from a third of its analysis
  to 8% (54 of 691 s), and matrix load (the PSP devices) is 83% of what remains.
- **KLU at the crossing: a stop in the power-up, and the pacing on the clock's grid.** `make
  channel-crossing` with KLU and the power-up pacing at 50 ns (commit 7908078): imb +50 fF
  finished (code 22, offset +0.335 mV, search margin 19.89 mV); imb -50 fF stopped in its
  pre-trim transient on 'timestep too small' at 6.27 us, while the supplies ramp (its calibrated
  transient, which starts with its own power-up, finished). **Cause:** nanwatch named the out
  inverter's PMOS XMPO of the trim's shifter xl5. With trim_in = 32 the logic drives t5 high as
  DVDD ramps; at ss, -40 C its pull-down (Vgs 0.68 V, near the hv NMOS threshold) took 100 ns to
  pull latch node a from 2.0 to 1.4 V (AVDD 2.25 V) before the latch regenerated, and the steps
  there were 12 to 22 ns: a runaway Newton iterate in a large-signal move (the section on the
  channel-level stops above). **Fix:** benches/rig.inc's pacing puts a breakpoint every 31.25 ns
  through the ramp and the 10 us after it, on the grid of the logic's clock edges (1,716 to 1,745
  timepoints in the first 12 us). The power-up alone (scratch: the channel deck to 12 us, 3 to 6 s
  a run, with the kit's corner sections and the temperature and supplies named) over 108
  conditions (ss, tt, ff x -40, 27, 85 C x AVDD 3.0, 3.3, 3.6 V x DVDD 1.08, 1.32 V x imb -50,
  +50 fF, trim forced) under each solver, and 48 further cases each (tt, slow_cold, fast_hot and
  the crossing at both imbalances with the trim forced and not, tt with the kit's mismatch at
  seeds 1 to 8):

  | Pacing | KLU: stopped | Sparse: stopped | Runs with "XSPICE time is behind vtime" |
  |---|---|---|---|
  | 50 ns (before) | 3 of 156, all the crossing at imb -50 fF (in both sets, trim forced and not) | 0 of 156 | 0 |
  | 25 ns (tried) | 0 of 156 | 0 of 156 | all 312, at 56.75 ns |
  | 31.25 ns (kept) | 0 of 156 | 0 of 156 | 0 of 312 |

  With corners every 25 ns a step from 50 to 75 ns across the logic's first edge (62.5 ns) was cut
  back after the logic had taken it; on the clock's grid every edge is a corner. Shorter steps
  make such a stop less likely; they are no proof that none can occur. The gain deck at tt with
  the 25 ns pacing (KLU, `signoff sim`, two other runs on the machine): -258.1935 / +241.8460 /
  -510.9186 / +477.9574 mV, within 0.0002 mV of the same deck with the 50 ns pacing.
  With the 31.25 ns pacing (the same way, started before the crossing runs): -258.1935 /
  +241.8459 / -510.9185 / +477.9573 mV, within 0.0001 mV of the 25 ns pacing's, 202 s of CPU,
  no "behind vtime".

- **The sign-off after the levers.** `.ci/run` on a clean clone of commit f355173 (merged
  extraction, notac_lsh1, KLU, the pacing on the clock's grid): SIGNOFF PASS on both
  configurations, 39 minutes on 8 cores (84 before the levers of this section), 272 minutes of CPU for the
  sign-off's processes (its "== cost"; 484 before). Every one of its 20 channel-level runs (14
  channel, 3 linearity, 3 gain) reached its end, none logged 'timestep too small' or "XSPICE time
  is behind vtime"; the channel's search margins ran from -3.475 mV (tt, imb -50 fF, mismatch
  sample 1: a decision inside the 10 mV band, allowed) to +19.874 mV. What stays open is on
  signoff/pending (channel_runtime): a channel run at 13 to 15 minutes of CPU against 10, the
  sign-off at 272 CPU-minutes against 240.

## OTA: boost loop and cascode bias (design reviews R7, R5)

Figures in [notes-ota.md](notes-ota.md); scratch copies of the decks named, differing only as said.

- **A voltage-only break of the boost loop gave 38 deg at 89 MHz** (1 GH in series, 1 F
  injection at XMN4's gate; scratch copy of boost_loop, tt). Cause: the injection drives XMN4's
  large gate from an ideal source, so cnb loses its main load. Fix: Tian's two injections at a 0 V
  source VBST in the OTA (86.6 deg at 3.31 MHz; a second break at ls gave 85.2 deg).
- **boost_loop's operating point at OUT = 0.4 V came out with S at -0.92 V** and OUT stuck at
  0.21 V (tt). Cause: the unbounded DC servo (S = 1.0 + 10(OUT - vset)) drove S below ground,
  where the open az switch's NMOS turns on and holds OUT: a state of the bench only. Fix: the servo
  is bounded to VREF2 +- 50 mV (tanh).
- **Vectors of later `op` plots could not be named** (op3.out_h: no such variable) in
  boost_loop's control block. Fix: each level's operating point is echoed in its own plot.
- **R5, decoupling cn alone** (core_tran scratch copies, the tree's core_tran of this date): 2 pF
  cut cn's move in the auto-zero half from 53/100 mV to 9/16 mV but raised settle_err from
  25.4/16.9 to 47.7/41.3 uV (tt); the error grows with the pulse count (12.7 uV at pulse 12),
  since cn then recovers through the diode's 1/gm against 2.5 pF. 0.5 pF halves the move and adds
  0.7 to 1.9 uV at the three corners; 0.1 pF: 44/82 mV, 25.5/17.0 uV. Not used.
- **R5, XMN3 60u/1u** (a quarter of the gate, same W/L, to couple less of f1 into cn): cn 35/73 mV,
  27.2/16.0 uV (tt). Not used.
- **R5, a stiffer diode paid by the cp branch** (cn 2.5 uA with XMNC 1.3u/2u, cp 1.25 uA with
  XMNP 7u/8u and XMPP 0.5u/5u; the OTA current stays within the 60 uA row, which leaves 0.98 uA at
  fast_hot): cn 47/79 mV, cp's move 90 -> 133 mV, 24.4/16.8 uV (tt). Not used.
- **R5, the bound:** an ideal voltage source on cn at its DC level gave 25.1/15.9, 22.1/17.6 and
  28.2/12.9 uV (tt, slow_cold, fast_hot) against 25.4/16.9, 23.0/19.3 and 28.4/14.0 uV: cn's
  movement costs the settling rows at most 1.7 uV, and the worst pulse is the 24th (period N with
  the S/H tracking). The circuit is left unchanged.

- **The boost bias did not track at the skewed MOS corners** (design review, third part, G1).
  f2 = Vgs(XMBA, NMOS) - Vsg(XMBF, PMOS) follows the sinks only while both device types move
  together: at mos_sf, 85 C, 3.6 V f2 was 0.363 V, XMN4 had 36 mV against 155 mV of Vdsat at OUT =
  0.4 V and the gain there was 79.6 dB; at mos_fs, -40 C, f2 was 0.146 V with XMN2 in triode
  (notac_ota alone, scratch operating points). Fix: XMBF an NMOS diode from ls into f2 at the
  sinks' density, XMBA an NMOS at their length and 6.4 times their density, so f2 is a difference
  of NMOS overdrives: 0.043..0.047 V above XMN2's Vdsat at every MOS corner, -40 and 85 C, AVDD 3.0
  and 3.6 V (0.039..0.047 V in the version kept, below). Figures in notes-ota.md.
- **The first NMOS boost bias cost the boost loop 19 deg** (boost_loop, drawn core: 67 deg at
  5.4 MHz at tt, 66.2 deg at slow_cold). Cause: XMBA at 6.4 times the sinks' density and 2.5 uA
  (2.2u/8u) has about 1.6 times the gm of the old 0.6u/5.5u, against the same cnb load. Fix: half
  the current at the same density (1.1u/8u, load 2u/4u): same f2, same boost gain, 78 deg at 2.4 to
  3.1 MHz, and 1.25 uA less from AVDD.
- **The NMOS level shift raised the noise 1.4 / 2.1%** (noise bench, extraction: 0.4353 / 0.4872 mg
  at tt / fast_hot against 0.4294 / 0.477). Cause: XMBF at 2.5 uA passes its current source's
  noise (a PMOS unit) into f2, where it reaches OUT as a sink's noise does, and XMN2 had a tenth
  finger to return it. Fix: a quarter of the current (XMBFS 1u/4u, XMBF 3.5u/8u, returned by a
  quarter finger XMN2B): 0.4301 / 0.4812 mg, f2 within 3 mV, boost loop 74 deg.
- **boost_loop's operating point did not converge at mos_sf, -40 C** (AVDD 3.0 and 3.6 V, crossings
  of the merged core): gmin and source stepping and the transient op stopped ("timestep too small;
  trouble with node vref2"), so no figure was printed, while ota_start powers the same core up into
  its intended state there. Cause: Newton from nothing, in a deck whose S is held by a 1 GH servo
  and whose boost loop has a second, unintended solution near f2 = 0. Fix: a .nodeset near the
  intended state (f2 0.21 V, cnb 0.97 V, OUT and S 1.0 V) in the bench's deck; the op prints f2 and
  cnb back (0.211 / 0.962 V there, pm 74.0 deg), and tt's figures are unchanged (74.38 deg).
- **The input-side fold sink XMN1 sat at or below its Vdsat** (G2): f1 = Vgs(XMNC) - Vgs(XMN3)
  was 0.145 V against 0.168 V at ss, -40 C. Fix: XMNC 0.65u/4u (was 2u): f1 0.10..0.13 V above
  Vdsat at every MOS corner. core_tran on the extraction at tt: settle_err 28 / 9.5 -> 19 / 18 uV;
  cn's move in an auto-zero half grew from 43 / 77 to 59 / 89 mV (f1 swings more now that XMN1 is
  a current source), which the settling rows do not show.

## Block benches on the channel's conditions (design review R3)
- **sh, sh_droop and core_tran ran conditions the channel does not.** The S/H benches opened shh
  at tick 10 and closed shs at tick 12 of period N-1 (the logic: shb closes at 11, shh opens at
  12, shs closes at 13), so sh reported a kick of the old order (70 mV at slow_cold); core_tran
  used Cf = 5.4 pF and kept a plain 4 pF on OUT in every pulse. Fix: sh and sh_droop switch in the
  logic's ticks, with OUT loaded by the core's Cl (6.08 pF with wiring); sh prints kick_mv, held by
  the row sh_kick (3.7 mV; reasoning in the row, S/H figures in the [S/H notes](notes-sh.md)).
  core_tran has Cf = 4.97 pF, the channel's 30 fF of OUT wiring and notac_sh itself on OUT, driven
  in the logic's ticks, with period N stretched as the logic does (cff opens at tick 11, az closes
  at 12, EXP falls at 13), so OUT carries Cs only from tick 13 of period N-1.
  Figures (core_tran, schematic, tt / slow_cold / fast_hot): step_mv -22.011 / -20.854 / -23.302,
  step_neg_mv 21.884 / 20.767 / 23.133, out_fs_v -0.528 / -0.501 / -0.559, out_fs_neg_v 0.525 /
  0.498 / 0.555, inject_mv -1.83 / -1.28 / -2.47, settle_err_uv 25.4 / 23.0 / 28.4 and
  settle_err_neg_uv 16.9 / 19.3 / 14.0 (rows: 50 uV), kick_out_mv 0.77 / 0.76 / 1.01. The worst
  pulse is now the 24th: pulses 1 to 23, with Cl alone on OUT, leave at most 1.0 / 0.7 / 1.8 uV;
  in period N, Cs on OUT slows the loop (S still 28 uV off at tick 8 at tt) and shb and shs open at
  ticks 8 and 9, two ticks before cff.
- **core_tran failed at fast MOS and -40 C: the references were still rising** (crossings of
  fast_hot at -40 C, and the same with rppd and MIM at wcs: signoff's run folder copied with those
  sections swapped, as make crossings does; extracted core). settle_err_uv 23,689
  (row: 50), inject_mv 77.8, out_fs_v -0.446, with S = OUT = 0.749 V at 3.9 us. Cause: the bench's
  start, not the core. At that condition ngspice's operating point fails for the three copies
  together (Newton; gmin stepping stalls at 1.14 uS; source stepping), while one copy alone, or the
  deck without notac_azl or without the S/H, converges (scratch copies, op only). ngspice then
  falls back on a transient from the sources switched on, 10 us long: one time constant of the
  references' 100 ohm and 100 nF. VREF2's node began the run at 0.634 V and VREF1's at 0.317 V
  (63%), and both rose through the conversion: VREF2 was 0.752 V at 3.9 us, and OUT and S sat
  3 mV below it, where the OTA's offset puts them. The OTA auto-zeroed correctly onto a moving
  reference. VREF2's rise over one 1 us half (23.4 mV by its exponential) is the settling error,
  and P, left on VREF2's level when cfr opened at 3.5 us, gave the injection. .ic and .nodeset on
  the references, S and OUT, and itl1 = 1000, did not help: the fallback ignores .ic. Fix in the
  deck: the fallback runs 150 us (optran 1 1 1 100n 150u 0: 15 time constants, 0.3 uV left), and
  the deck stops (quit 1) when a reference is more than 10 uV from its source at the end of the
  conversion reset. After the fallback OUT = 0.9978721 V, and the converged operating point of one
  copy gives 0.9978725 V: the same state. Figures (core_tran, extracted core, fast_hot at -40 C /
  the same with R and C at wcs / tt): settle_err_uv 18.7 / 24.5 / 28.0, settle_err_neg_uv 16.0 /
  14.0 / 9.5, step_mv -21.22 / -19.01 / -20.12, step_neg_mv 22.55 / 20.11 / 21.20, out_fs_v -0.509
  / -0.456 / -0.482, out_fs_neg_v 0.542 / 0.483 / 0.509, inject_mv 16.6 / 13.8 / 13.4,
  kick_out_mv 0.97 / 0.83 / 0.71. At tt the operating point converges and the fallback is not
  used. Cost where it is used: the start takes 6,602 instead of 3,802 Newton iterations (43 s
  instead of 25 s), against 42,627 in the transient itself (16,360 timepoints, 277 s at fast_hot
  at -40 C). The other benches with 100 nF references did not fall back in the crossing runs and
  have no such guard.

## Span: where the charge goes (design review R4)
The block arithmetic (Qs 111.1 fC, Cf 4.986 pF, k*Gsf 0.992) predicts 1.061 V; the channel gives
1.0022 V (channel, tt, imb -50 fF, signoff run of CI). Bench core_span (new) runs the channel's
signal path from the exciter to the held output: the bench sensor driven by notac_exc, notac_trim
at code 32 (imb 0), the channel's X, OUT and output wire loads, notac_core with cf = 4.97 pF and
notac_sh, in the logic's ticks, one conversion at N = 24, +FS and -FS side by side. It takes each
charge from node voltages of one pulse and the capacitors as the kit's cap_cmim makes them
(1.5 fF/um2 and 40 aF/um). Figures per 100 fF of dC (core_span, schematic, tt), and a scratch copy
of it with one line added, `.option cshunt=1e-14` as in the channel-level decks:

| step | arithmetic | core_span, tt | scratch + cshunt, tt |
|---|---|---|---|
| exciter: EXP and EXN steps | 1.0 V | 0.99990 V | 0.99990 V |
| sensor: charge on X, X held | 200 fC | 199.98 fC | 199.98 fC |
| X: capacitance besides C1 (sensor, trim, exciter, wiring, C1's bottom plate) | 4.8 pF | 4.817 pF | 5.467 pF |
| C1 | 6.0 pF | 6.010 pF | 6.010 pF |
| charge through C1, pulse 12 | 111.1 fC | 111.005 fC | 104.717 fC |
| charge into Cf, pulses 1 / 12 / 23 / 24 | 111.1 fC | 111.015 / 111.002 / 111.001 / 111.063 fC | 104.728 / 104.715 / 104.712 / 104.777 fC |
| charge into Cf, mean of 24 from OUT | | 111.275 fC | 104.968 fC |
| k*Gsf of the S/H in place | 0.992 | 0.99223 | 0.98729 |
| span, +-100 fF, N = 24 | 1.061 V | 1.0629 V | 0.9977 V |

- **As drawn, no charge is lost.** The exciter loses 0.01% (VEXC's 100 ohm carries the
  exciter's mean current), the sensor gives its known answer, X's 4.817 pF is the sum of its
  parts in the schematic (sensor 4.0 pF, the trim's 66 units and wiring 0.151 pF, C1's bottom
  plate 0.601 pF, wiring 0.07 pF: 4.822 pF), X divides by C1 as computed, the charge into Cf
  equals the charge through C1, and the S/H in place keeps k*Gsf (sh bench: 0.9924). The mean
  over the conversion is 0.25% above the per-pulse charge: 0.27 fC a pulse arrives between cff
  opening and the next az opening, while P floats, and it differs between +FS and -FS, so it
  depends on P's level (cff's charge injection onto P, most likely; not traced further).
- **The 6% is the channel decks' cshunt.** `.option cshunt=1e-14` puts 10 fF from every circuit
  node to ground, and the internal node of each cap_cmim (between the kit model's 55 mohm series
  resistor and its capacitor, on the top plate) is such a node. The trim's 66 unit MIMs have their
  top plates on X: 0.66 pF on X that the design does not have (each unit is 2.13 fF). Cs's top
  plate on B gets 10 fF, and B its own 10 fF, so k falls by 0.5%. Scratch run: Cx +0.650 pF,
  Qs -5.7%, k*Gsf -0.5%, span -6.1% (0.9977 V). With imb -50 fF (C+ and X 50 fF smaller) that is
  1.0020 V against the channel's 1.0022 V. The 104.6 fC signal charge of design review R2, taken
  from the channel, is the same artefact; the noise bench's 111 fC is the design's.
- **Corners as drawn** (core_span, schematic): span 1.0066 / 1.0629 / 1.1258 V at slow_cold / tt
  / fast_hot, charge through C1 115.57 / 111.00 / 105.90 fC (C1 6.610 / 6.010 / 5.410 pF, Cx
  4.828 / 4.817 / 4.806 pF); fast_hot is above the span row's 1.10 V with Cf = 4.97 pF.
- **Cf should change, with the decks.** Cf = 4.97 pF was fitted to a channel span that carries the
  artefact, so it is 6% small for the circuit as drawn. For 1.000 V at tt, Cf should be 5.30 pF
  as the kit makes it, cf = 5.28p in notac_channel (27 units of 0.196 pF); scaled from the runs
  above, that gives 0.947 / 1.000 / 1.059 V at slow_cold / tt / fast_hot (imb 0; imb +-50 fF moves
  it by -+0.5%), inside 0.90 to 1.10 V. This holds only if the channel-level decks stop adding
  cshunt on the MIMs' internal nodes: with cshunt kept, they would read about 0.94 V at tt with
  5.28 pF (0.9977 V x 4.986/5.30) while the circuit is centred. Not changed here (spice/ and the
  channel decks are not this change's files), and not run at the channel level. Extraction of the
  trim's top-plate net will add a real load on X and move the centre again.

## The drawn core in the channel: LVS, and simulation from extraction
- **LVS refused the schematic's estimated wire loads.** Cause: the schematics in spice/ are what
  the benches simulate before a block is drawn, so notac_core, notac_ota and notac_inv carried
  Cest_* capacitors, and notac_ota the 0 V boost-loop break VBST, which the match counts as
  ideal elements. Fix: tools/lvs_netlist.py writes the LVS netlists (build/lvs/, `make
  lvs-netlist`) from the same files with every Cest_* left out, as a schematic tool's LVS
  netlisting leaves out elements so marked; VBST left notac_ota (XMN4's gate is on cnb), and the
  boost-loop bench breaks the extracted core instead (below). signoff/notac_core.toml: LVS
  matched, DRC clean, SIGNOFF PASS (`signoff run signoff/notac_core.toml`).
- **Every deck that holds notac_core now simulates its extraction** (notac_core has its layout
  key in signoff/notac.toml; the decks no longer include spice/notac_core.sp, and the instances
  take no parameters). The loop-gain benches need a break inside the flat extracted cell: they
  became command benches (benches/ota_loop, benches/boost_loop) that copy the extracted
  notac_core with every MOS gate on the broken net moved to a new port (notac.netlist.break_gates,
  with tests), and inject Tian's voltage and current there: at the input pair's - gates
  (ota_loop), at XMN4's gates (boost_loop). On the extraction at tt: pm_integrating 83.9 deg
  (schematic 83.7), pm_autozero 79.7 deg (79.3), boost_pm 86.0 / 86.0 deg (86.6). core_tran: 22.3
  / 17.2 uV (schematic 23.9 / 15.8). The noise bench takes C1 and Cf of the drawn cell from an ac
  run (the charge into S a volt on X, and on P) instead of the channel's instance parameters.
- **The noise bench on the extraction timed out** (900 s): its one deck with six copies of the
  core took 3.5 minutes a .noise analysis (the extraction has every finger as a device of its
  own, about 4,700 noise contributions a copy, and each analysis counts every copy's). Fix: one
  deck a state. The whole bench then took 26 s at tt.
- **The span moved by +1.9% on the extraction.** Channel at tt, imb -50 fF, the first run on the
  extraction with units of 10.83 um (scratch run of the committed deck, about 25 minutes of CPU):
  span 1.0238 V (schematic in CI: 1.0053 V), offset after calibration -5.31 mV, pre-trim -136.2
  mV, code 44, 96.5 uA; the run reached its end. core_span on the extraction: 1.0187 V (schematic
  1.0005 V). Cause: the extraction's plate and wiring loads on X are smaller than the schematic's
  estimates (X besides C1: 4.513 pF against 4.817 pF; the estimate had C1's bottom plate at 10%
  of C1), so more of the bridge's charge reaches S (114.5 against 111.0 fC), and the drawn Cf is
  5.330 pF against the schematic's 5.296. That left 0.6% to span_tt's 1.03 V at imb -50 fF. Fix:
  the unit capacitor grew from 10.83 to 11.0 um (C1 6.231 pF, at most 6.5 pF by F9; Cf 5.498 pF at
  tt), which scales span by about -0.57 x 3.2%: core_span 1.0007 V. The array keeps its 34 and 30
  units and its pitch's gaps (pitch 12.87 um); DRC clean and LVS matched again.

- **The drawn core's configuration failed its one row once the auto-zero load joined the
  ota_loop bench.** In the sign-off run of 2026-12-24 (`.ci/run`, clean clone) signoff judged
  core_pm_integrating "met on the schematic" and failed it: the bench listed notac_azl, which is
  not drawn, beside the drawn core (since the auto-zero load was added to the loop-gain benches).
  Fix: `--core-alone` in signoff/notac_core.toml leaves the load out, so that the drawn core's row
  is judged on the drawn cell alone; the channel's configuration keeps it. pm_int_deg without /
  with it: 83.846 / 83.847 deg at tt, 82.965 / 82.967 at slow_cold, 84.271 / 84.273 at fast_hot
  (its switch is open while integrating). `signoff run signoff/notac_core.toml`: SIGNOFF PASS.
- **The datasheet generator stopped on the first finished run.** Two forms of signoff's output
  that the unfinished run had not shown: a mismatch sample's own place in spec/values.csv ("tt
  imb_ff=-50 sample 1") and a cell's subcells written before its own .subckt in cells.spice.
  Fix: notac.datasheet reads both (tests with a case of each, and a sample without its number
  fails).

## The drawn core's leak
- **The integrator lost about 0.1 % of OUT - VREF2 a pulse on the drawn core.** The model bench's
  core step fitted LEAK = 1.06e-3 (tt), and the gain ratio fell from 2.002 (schematic) to 1.978 on
  the extraction. Bench core_leak (new, benches/core_leak.sp, fit in notac.leak with tests): five
  copies of the core with the channel's auto-zero load, driven in six periods to OUT = VREF2 -0.5,
  -0.25, 0, +0.25 and +0.5 V, then ten idle periods with the same switch sequence and no signal; the
  mean idle step of each copy against its level gives the leak with time and pulse count the same
  in every copy. Figures, tt (`signoff sim signoff/notac.toml core_leak --corner tt`, with and
  without `--schematic`; scratch copies of the extracted run with one capacitor taken out):

  | netlist | leak a pulse | leak above / below VREF2 |
  |---|---|---|
  | schematic (devices only) | -2.26e-4 | -3.24e-4 / -1.53e-4 |
  | extraction, first cut | +9.63e-4 | +8.92e-4 / +1.02e-3 |
  | the same without its 4.54 fF from S to OUT | +1.51e-4 | |
  | the same without its 1.98 fF from P to OUT | +6.16e-4 | |

  Cause: three parts that add. (1) S to OUT, 4.54 fF of wiring (the band's out and s lines side by
  side, the risers, az's own strips): a feedback capacitor that the auto-zero half empties every
  period, a leak of C_SO/Cf = 8.2e-4. It was not among the suspects: S floats in the integrate half
  while OUT goes from the auto-zero level to P's. (2) P to OUT, 1.98 fF: OUT drops to VREF2 while P
  floats, 3.6e-4. (3) cff's charge at opening, which grows with P's level in both halves of a TG
  (the NMOS channel charge -Cox*W*L*(VDD - V - Vt) and the PMOS one Cox*W*L*(V - |Vt|) both rise
  with V; they cancel at one level only, and their slopes add): an anti-leak of -2.3e-4, stronger
  above VREF2. A capacitance from P or S to a node at the same level in every period (X, VSS, the
  gates) gives a constant step, as expected.
- **Fix.** az became a T-switch: two TGs in series (S to AZM, AZM to OUT, each 0.6u/1.2u) and an
  NMOS (XAZT, 0.6u/0.45u) that holds AZM on VREF2 while az is open, so S sees no OUT through the
  switch. cff became one NMOS (XCFF 4u/0.45u, about the TG's resistance at P = 1.55 V) with a dummy
  NMOS on P (XCFD, source and drain on P, gate on cff_b): it turns on an inverter delay after XCFF
  turns off, with P floating, and takes its channel and overlap charge from P at the same level and
  threshold. XCFF leaves only about a third of its charge on P (the rest goes to OUT, the low side),
  so the cancelling dummy is near 0.8u, not the half-size 2u: on the extraction, tt, core_leak read
  +4.35e-4 with 2u, +8.3e-5 with 1u, +1.3e-5 with 0.8u, -5.7e-5 with 0.6u (the schematic: 2u
  +2.54e-4, 0.8u -1.84e-4, none -4.61e-4; scratch copies of the run with XCFD's width changed). The
  drawn dummy is 0.7u: the model bench's fit from signal pulses reads about 1e-4 more than idle
  periods (below), and 0.7u puts both inside +-1e-4 at tt. In the layout OUT's riser and
  band line are kept apart from S's and P's by vss's (riser order out, vss, p, s; band s, p, vss,
  out from the bottom, OUT's nearest Cl, so no S or P line passes under OUT's drop), and p is the
  channel's lowest track (its strips rise 0.7 um beside cff's OUT strip). Extraction: S to OUT
  0.13 fF, P to OUT 1.28 fF (cff's own strips; the dummy's size includes them), AZM to OUT 1.03 fF
  (harmless: AZM is on VREF2 while az is open).
- **Figures after the fix, XCFD 0.7u as drawn** (extracted core; `signoff sim signoff/notac.toml
  BENCH --corner C`, one run each): core_leak leak -2.2e-5 / -3.0e-5 / -3.1e-5 at tt / slow_cold /
  fast_hot (row core_leak: +-1e-4), above / below VREF2 -5.7e-5 / +9.2e-6 at tt, -7.7e-5 / +1.5e-5
  at slow_cold, -4.3e-5 / -2.8e-5 at fast_hot; the step at rest (what az and cff inject) 225 / 219 /
  196 uV; core_tran settle_err 27.1 / 24.4 / 30.2 uV and settle_err_neg 12.7 / 15.8 / 8.8 uV (rows
  50 uV); model bench at tt: LEAK 7.4e-5, fs_err_pct 0.385. With XCFD 0.8u (the first cut of the fix):
  core_leak 1.3e-5 / 1.1e-6 / 9.0e-6, above / below VREF2 -2.2e-5 / +4.4e-5 at tt; core_tran 27.0 /
  24.4 / 30.1 and 12.8 / 15.9 / 8.9 uV. Every figure below that names no width is from 0.8u, which
  differs from 0.7u by about -3.5e-5 in the leak and nothing else seen.
  The drawn core's configuration (`signoff run signoff/notac_core.toml`): DRC clean, LVS match,
  core_pm_integrating 85.9 / 84.9 / 85.6 deg (was 83.8 / 83.0 / 84.3); the ota_loop bench's
  auto-zero margin fell to 72.4 / 69.5 / 71.1 deg (from about 80): the T-switch doubles az's
  resistance in the unity-gain loop. Gain bench (`signoff sim ... gain --corner C --samples 0`):
  ratio 2.0005 at tt and 2.0006 at fast_hot (first drawn core 1.978 at tt; rows gain_ratio 2 %,
  gain_ratio_close 0.5 %).
- **The model bench's fitted leak with XCFD 0.8u stayed near its row** (`signoff sim
  signoff/notac.toml model --corner C`, one run each, extracted core): LEAK 1.19e-4 at tt (row
  model_leak +-1e-4: missed) and 7.0e-5 / 9.2e-5 at slow_cold / fast_hot (met); with 0.7u, 7.4e-5 at tt
  (slow_cold and fast_hot not run again at 0.7u). Its core step reads the signal path
  during 8 signal pulses, not idle periods: the signal step (half the difference of the +FS and
  -FS copies) still falls by about 1.3 uV a pulse, 21.2745 to 21.2560 mV over 15 pulses at tt (a
  scratch 16-pulse copy of the bench's step deck in the run's folder), most on the +FS side (P
  below VREF2), while core_leak's idle periods see 1.3e-5. The same fit over 16 pulses gives
  6.8e-5: the figure depends on the range of OUT the 8 pulses cover, so the shrink is not linear in
  OUT's level. What makes a signal pulse lose more with OUT's level than an idle one is not traced
  (not the summing node's settling: core_tran reads at most 1 to 2 uV on S in pulses 1 to 23).
  With XCFD at 0.6u (a scratch copy of the run with its width changed), the bench's 8-pulse fit
  gives 3.6e-5 (16 pulses -1.3e-6) and core_leak -5.7e-5 (above / below VREF2 -9.2e-5 / -2.6e-5):
  both inside their rows at tt, with less margin for core_leak; 0.7u was taken between the two. Other figures of the same runs: GAIN 0.98505 / 0.98437, V_INJ 291 / 293 uV, V_START
  1.14 / 1.44 mV (was -12 uV: the first period has no cff opening before its reading, and the
  NMOS switch with its dummy leaves a constant step where the TG left almost none), fs_err_pct
  0.375 / 0.427 (row 1.0; was 0.044 / 0.070), sqrtn_dev_pct 12.8 / 11.7 (stretch 10; was 19.2 /
  18.9: the leak no longer pulls the noise of large N down) at tt / fast_hot; at slow_cold
  fs_err_pct 0.297 and sqrtn_dev_pct 13.3. The model's records (`make sine`, `make noise-sweep`)
  were run again with the tt parameters of the 0.7u run (doc/results/model_params_tt.json): the
  held amplitude at N = 384 is 0.4996 V against 0.5063 V at N = 24 (0.4161 against 0.5002 V
  before the fix); sqrt(N) 12.5 %.
- **The channel's other benches that hold the core, at tt** (`signoff sim signoff/notac.toml BENCH
  --corner tt`): noise 0.424 mg (was 0.427), boost_pm 86.0 / 86.0 deg, ota_start 1, core_span
  1.0121 V (was 1.0007: the leak no longer takes 1.1 % of it), ota_loop pm_integrating 85.6 /
  84.9 / 85.9 and pm_autozero 73.5 / 72.1 / 74.6 deg at tt / slow_cold / fast_hot (with the
  auto-zero load). Not run on this design: channel, linearity, sh, the crossings.
- **Gain against N** (`make gain-n`, tools/gain_n.py, outside CI: the channel with its logic, the
  extracted core, +-3.125 fF with sensor units of 0.78 fF, trim code 32; runs of 2026-12-24 on the
  sources of commit 343f952, which the tool's report names as bfe3045 with uncommitted sources, the
  differences being comments and the tool itself; 1,769 s of CPU each): gain over N = 24's at
  N = 48 / 96 / 192 / 384, deviation from N/24: tt +0.20 / +0.11 / -0.40 / -0.39 %, fast_hot
  +0.42 / +0.40 / -0.77 / -0.34 %, every one within 1 % (doc/results/gain_n.md). The first drawn
  core in a scratch copy of the gain deck (same input, tt): -1.2 / -3.5 / -8.0 / -15.8 %. Linearity
  bench at tt: 0.0191 %FS (row 0.5).
- **On the merged tree** (the leak's fix with the NMOS boost bias of notac_ota; `signoff sim
  signoff/notac.toml BENCH --corner C`, scratch runs of 2026-12-24, extracted core): core_leak
  1.4e-6 / -8.4e-6 / -4.9e-6 at tt / slow_cold / fast_hot; gain ratio 2.0008 / 2.0013 / 2.0011;
  model bench LEAK 8.8e-5 / 6.8e-5 / 8.1e-5, fs_err_pct 0.404 / 0.295 / 0.425, sqrtn_dev_pct 12.5 /
  13.3 / 11.6 (tt from `make model-bench`); at tt core_tran 22 / 18 uV, noise 0.4247 mg, ota_loop
  85.7 / 73.4 deg, boost_loop 74.4 deg, ota_start 1, core_span 1.0122 V.

## The drawn core's matching and supply
- **The input pair's end segments had no neighbours, and the sinks sat 167 um apart.** Both end
  segments of the A B B A A B B A row were XMP1 at 0.62 um from the n-well's edge; XMN1 and XMN2
  were at the two ends of the NMOS row (f2's track about 240 um against 95 um for f1), and the row's
  59 uA returned through one 263 um Metal1 strip to one vss riser (about 1.4 mV at XMN2 by
  estimate). Fix (layout only): a two-finger dummy of the pair's 10u/0.6u at each end of the row
  (XDPL, XDPR), gate, source and drain on tail, the well (the match drops them, and so does the merge
  of the extraction, tools/merge_extraction.py, with a test); XMN1 and XMN2 side by side after the
  switches, then XMN3 and XMN4 in the same order (f1's track now reaches 200 um and f2's 221 um);
  a Metal2 strap over the ptap strip joined every micron, and a second vss riser at the row's right
  end up to the dummy ring's Metal5 (vss through Cl's bottom plate). Estimate of the drop (a line of
  the strip's resistance with 25 uA at each sink's centre and 9 uA of bias at theirs, Metal1 and
  Metal2 taken at 0.135 and 0.103 ohm/sq, the second riser's path at no resistance): 0.14 mV at
  XMN1 and 0.17 mV at XMN2, against 0.84 and 1.43 mV with the Metal1 strip alone and one riser. Not
  simulated: the extraction is capacitance only. DRC clean, LVS match; 273 x 197 um (53,938 um2).

## Noise on the load the logic presents (design review R2)
Figures in [notes-ota.md](notes-ota.md), "Noise on the load the logic presents".
- **The noise bench counted a load that the logic does not present, and a constant signal.** It
  kept Cs on OUT in both halves of every pulse, took Qs and Cf from constants and left out the
  S/H's output noise. Fix: the bench models each pulse's load, takes Qs and Cf from a step of
  notac_core at the corner (C1 and Cf read from spice/notac_channel.sp), and adds the S/H's
  terms; the measurement code is in notac/noise.py, notac/step.py and notac/netlist.py, with
  tests in tests/test_noise.py and tests/test_noise_step.py. Result (noise, schematic): 0.519 /
  0.448 / 0.586 mg at tt / slow_cold / fast_hot against the 0.5 mg row: missed at tt and fast_hot.
- **The auto-zero weight aliased on the 20-a-decade grid.** 1 - cos(2 pi f 1 us) sampled at
  logarithmic points above 1 MHz read v_az 48.6 uV against 52.5 uV on a fine linear grid (tt).
  Fix: the cosine averaged over each point's interval (sinc); 52.6 uV.
- **The S/H's hold noise first read 0.22 mg at fast_hot.** Cause: the shot noise of shb's
  junction leakage on the floating plate B, integrated as a stationary noise from 0.1 Hz (B held
  by a 1e15 H inductor in .noise), a random walk over 10 s. B is set anew every frame: such noise
  counts as its change from shb opening to the end of the frame (948 us): 0.053 mg.
- **Cl 6 -> 12 pF did not hold the row and failed settling** (scratch copies, schematic). noise:
  0.469 / 0.406 / 0.527 mg at tt / slow_cold / fast_hot (16 pF: 0.508 at fast_hot). Cause: only the
  OTA's part of each sampled term falls as 1/Cl; the az switch's charge grows as kT*(C_S series
  Cl). A scratch copy of core_tran (tt, Cf 5.28 pF, Cl as two 6 pF MIMs, a device may not exceed
  5625 um2) gave settle_err 78.6 / 78.6 uV (row 50 uV; 23.9 / 15.8 uV with 6 pF): the loop no
  longer settles the jump of OUT when cff closes (the error grows with the pulse count). Not used.
- **Levers on the extracted S load, none kept** (scratch copies with Cest_s = 190 fF, the drawn
  core's figure; noise and core_tran, schematic; table in the OTA and core notes, "Levers against
  the floor"). On that load the tree reads 0.531 / 0.458 / 0.600 mg at tt / slow_cold / fast_hot.
  - A 6 pF MIM switched onto OUT in the auto-zero half only (closed with az, on VREF2 otherwise,
    so it comes back at the auto-zeroed level and adds nothing to the integrate half's load):
    0.498 / 0.431 / 0.561 mg, settling 35.0 uV at fast_hot. 12 pF: 0.546 mg at fast_hot, but
    settle_err_neg 42.0 uV at tt against 15.6 (the auto-zeroed level of S spread over 60 uV from
    pulse to pulse: the auto-zero half no longer settles the jump back from P's level; fast_hot not
    run). Cause of the limit: the az switch's own kT*(C_S series C_L) grows as C_L does.
  - C1 9 and 12 pF (Cf scaled for the span): 0.548 mg at fast_hot either way. Cause: with C1's
    bottom plate estimated at 10% of C1, Cx and C_S grow with C1 and eat the extra charge. With the
    bottom plates at the extraction's size (3% of C1, 3.5% of Cf) and C1 12 pF: 0.497 mg.
  - 5 pF on EXP and on EXN (the exciter's switches' kT/C falls as 0.96/(0.96 + 5) in variance;
    scaled in a scratch copy of the bench, not simulated): with the 6 pF az load, 0.476 / 0.412 /
    0.536 mg.
  - Cs 8 pF on both S/H paths: core_tran settle_err 73.5 uV at tt (row 50 uV): Cs on OUT in period N
    sets the worst pulse. Not usable until period N settles better.
  - Bound: 200 pF more on OUT in the .noise decks only, with the exciter's 5 pF and Cs 8 pF:
    0.355 mg at tt and 0.391 mg at fast_hot; what is left is the switches' kT/C and the S/H's
    output noise.
  Cause: the OTA's sampled noise on S in the auto-zero half is about 4.4 kT/(C_L + C_S) at tt,
  C_L is held by the settling rows (within the 60 uA of ota_current), and the rest is the
  switches' kT/C. Not tried: a load switched onto OUT in the integrate half only (floating in the
  auto-zero half, so the noise decks need a DC hold for it), fold sinks of lower gm (the boost's
  f2 must then be retuned), a larger follower current with an output capacitor for the S/H's
  broadband term.
- **On the extracted core the row misses at fast_hot only; two levers of the list above close
  it.** Once the noise bench simulated the drawn core's extraction (section "The drawn core in the
  channel"), whose plate and wiring loads are smaller than the schematic's estimates (C_S 2.83
  against 3.37 pF, Qs(FS) 117.0 against 111.1 fC at tt), it read 0.474 mg at tt and 0.530 mg at
  fast_hot (noise bench, unit 11.0 um, before the two levers). Kept, each run on the bench at
  fast_hot on the extraction:
  - the auto-zero load (new block notac_azl, on OUT in the channel and in every bench that holds
    the core): 6 pF switched onto OUT with az, on VREF2 otherwise: 0.530 -> 0.501 mg;
  - 5 pF of decoupling on EXP and on EXN in notac_exc (the bench reads its size from the
    schematic and divides the excitation term by sqrt(1 + CD/Cser), notac.noise): 0.501 ->
    0.477 mg.
  Result (noise bench on the extraction with both): 0.427 / 0.372 / 0.477 mg at tt / slow_cold /
  fast_hot: the row is met at the three corners, with 4.6% of margin at fast_hot. The 0.35 mg
  stretch at tt stays missed (signoff/pending): the S/H's terms alone are about 0.17 mg there.
  Cost, block benches at tt with both: core settling 28.0 / 9.5 uV (was 22.3 / 17.2), pm_autozero
  81.6 deg (was 79.7), pm_integrating 83.8, boost_pm 86.0 / 86.0 deg, exc settling 30.6 ns, the
  sensor's known charge -0.035% (row +-0.1%), core_span 1.0004 V.

## Logic through the stock OpenROAD flow (bench flow)
Run: `signoff sim signoff/notac.toml flow --corner tt --out build/signoff/flow` (the corner does
not bear on it), which runs flow/run.sh afresh: rtl/notac_ctrl.sv read by yosys' built-in
read_slang, the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2 to the routed and filled
design (`make finish`, two threads; `make lvs` not run, it fails as installed), then OpenSTA on the
routed netlist with the flow's extraction (6_final.spef), one session for the slow Liberty
(1.08 V, 125 C) and one for the fast (1.32 V, -40 C), each alone, clocks propagated, the SDC's
5% early and late derate on cell and net delays (read back from OpenSTA's own SDC writer).
- **Figures** (that run; the routed layout, not the schematic): route_violations 0 (the detailed
  router went 242, 66, 55, 1, 1, 0 over its iterations; 0 antenna nets); setup slack 12.101 ns
  slow, 12.339 ns fast; hold slack 0.364 ns slow, 0.096 ns fast; derate 5%. All six flow rows
  are met. The worst setup is the 12.5 ns bound on the asynchronous rst_n and cal_req to their
  synchronisers; of the clocked paths, the worst is trim_force (half a tick in) at 59.6 / 61.3 ns,
  and the worst output c_exc at 95.7 / 96.4 ns. The worst hold is a register's own enable loop
  (c_cmp), at the 0.1 ns margin that the flow repaired to at both corners at once (42 hold
  buffers at clock-tree time); the flow's own last figure, both corners in one session, was
  0.091 ns. 88 flip-flops, 568 cells after synthesis, 10,469 um2 of cells in a 208 um square die.
- **Run time:** 114 s for the flow and both timing runs (115 s under signoff sim, 144 s of user
  CPU), on a machine shared with other runs; a second run, after changes to the SDC's comments
  only, gave the same figures in 102 s (103 s under signoff sim).
- **Constraints** (flow/notac_ctrl.sdc, each number's source beside it): 125 ns clock;
  controls and trim out with 20 ns for the level shifter (row lsh_delay), c_exc 28 ns with the
  exciter's edge; comp in at 40 ns (rows lsh_delay and comp_decide); the settings registered at
  tick 2 at half a tick; 25 fF on each output (a kit buffer and inverter and the bench's 20 fF
  wire estimate). The ports count from the clock at its pin, so the SDC does not need the tree's
  arrival and is not sourced again after clock-tree synthesis.
- **Failures:** none in this run; the first complete run met every row. Not done: parasitics at
  a slow and a fast RC corner (the platform has one OpenRCX rule set, used at both Liberty
  corners), and electrical limits in the sign-off sessions (the flow's own final report has no
  slew, capacitance or fanout violation).

## Logic bench around the model (bench logic)
Run: `signoff sim signoff/notac.toml logic --corner tt --out build/signoff/logic_tt` (the corner
does not bear on it), or `make logic`. Both run `python3 -m notac.logic`, which compiles and runs
in Icarus (iverilog -g2012) the self-checking bench tests/rtl/notac_logic_tb.sv (rtl/notac_ctrl.sv
driving model/notac_model.sv, whose comparator the logic reads) and the reset test
tests/rtl/notac_reset_tb.sv, reads both logs strictly (notac/logic.py, tests in
tests/test_logic.py) and prints `failures`, `checks` and `reset_unknowns`. A compile error, a
non-zero exit of vvp, a time-out (240 s and 60 s), a missing or garbled figure line, or a count of
FAIL lines that differs from the printed figure stops it with exit 1 and no figure.
- **What the bench checks.** Every tick of every conversion and search trial against the schedule
  of the logic's header (reset ticks, the six edges of each period, tracking in period N-1, the
  stretched last period, the comparator clock, frame and trial lengths, drdy, cal_busy, trim and
  the half step); the header's order rules, independent of tick numbers (az and cff never closed
  together; EXP rises only with az open, cff closed and X free, and falls only with az closed and
  cff open; reset with az closed, cff open and EXP low; cff never with cfr; shs never with shh; shb
  opens only with shs and cff closed; the comparator clocked only on a held output; trim moves
  only with X on VREF1; one switch edge a tick); the pulse count (the logic's EXP edges and the
  model's integrated pulses); the held output and the comparator's decision against the model's
  equations, typed into the bench: held = KSF*N*(GAIN*VEXC*(2dC + imb + Ctrim)*C1/(C1 + CX)/CF -
  V_INJ) + V_PED, within 6 sigma of the model's noise (sigma^2 = KSF^2*N*(Q_NOISE/CF)^2 +
  V_NOISE_HOLD^2). The model runs with its default parameters except V_INJ = 20 uV, V_PED = -1.5 mV
  and VOS_CMP = 3 mV (seed 7), so that the bench's signs meet the model's.
- **The search.** Each trial's code must follow from the model comparator's answers, and the
  latched code must be floor(32 + (R_TH - imb)/(2*CU)) clamped to 0..63, with R_TH = (KSF*96*V_INJ
  - V_PED - VOS_CMP)/(KSF*96*GAIN*VEXC*C1/(C1 + CX)/CF) (0.04 fF here). Where that argument lies
  within 0.049 codes of an integer K (6 sigma of the held noise at N = 96 over one code's 41.6 mV),
  K - 1 and K are both accepted: the one-LSB ambiguity at a code boundary. Imbalances searched
  (fF) and codes latched: -250, -140, -134 give 63; -100: 55; -61.7: 46; -30: 39; -12.3: 34; 0: 31
  (the argument is 32.0097, on a boundary: the noise decided); 8.9: 29; 33.3: 24; 47: 20; 77.7: 13;
  120: 3; 134, 140, 250 give 0; -34.039 (set on the boundary of 40): 39.
- **Modes.** Conversions at nsel 0 to 7 (5 to 7 as 384), two sensor values each; trim_force held
  through reset (conversions on trim_in, a cal_req left pending), trim_in changed mid-conversion,
  then trim_force released mid-conversion (the search runs at the next reset); nsel changed near
  period 100 of a 384-pulse conversion (that one keeps 384, the next has 24); cal_req and a new
  imbalance mid-conversion (the conversion ends on its own terms, the search follows).
- **Reset test.** Power-up with every flip-flop unknown, rst_n falling between clock edges with
  every input unknown, the search and a conversion, then rst_n falling again in the integrate half
  of a conversion and the search and a conversion once more; all 18 output bits looked at on each
  falling clock edge and right after each assertion (27,649 instants).
- **Figures** (that run; the RTL with the real-number model, not the schematic): failures 0,
  checks 1035 (43 conversions, 17 searches, 62 ms simulated), reset_unknowns 0. 24 s of wall
  clock and of CPU under signoff sim (21 s the bench, 1 s the reset test); the same figures from
  `make logic`.
- **The planted fault** (tests/faults/logic_az_cff_order.patch, [[fault]] logic_az_cff_order,
  fails = "spec:logic_bench"): az closes at tick 8 and cff opens at tick 9 in every period but the
  last. On a copy (a git worktree with the patch applied), `signoff sim ... logic` gave failures
  290 and missed row logic_bench; without the patch 0. Only the schedule and order checks fail:
  the model does not short Cf through az, so its held output and comparator did not move. Seven
  other slips, each on a scratch copy of the logic, were caught too (failures): cff closing before
  az opens 290, the search's bit test inverted 353, trim_force ignored by the search 97, the count
  ending on > N 741, the half step left on 107, nsel 5 to 7 giving 192 24, nsel taken mid-conversion 3.
- **Failures:** vvp (Icarus 13.0) crashed with a segmentation fault when the reset test's first
  cut called an automatic function holding an initialised unpacked array of strings (it names the
  unknown bit); a case statement replaced it. A string set from a conditional of two $sformatf
  calls came out empty in Icarus, so the bench's messages named no conversion; an if/else
  replaced it.
- **Not run:** `signoff run signoff/notac.toml --only faults` first runs every row on a clean copy
  (the channel and the flow among them, eight at a time), so it was stopped after a minute and a
  half; the fault was shown with signoff sim on a patched copy instead. The bench reads the
  model's pulse count n_pulse by its hierarchical name.
- **The comparator is clocked in search trials only.** Failure: the logic raised c_cmp in every
  conversion, search trial or frame, on post tick 8, the tick that raises drdy, and lowered it
  1 us later. Each edge of the StrongARM's clock kicks its inputs, VOUT and VREFOUT, through its
  input pair, at the instant that drdy declares VOUT valid (datasheet, "Operation"); no bench read
  VOUT near drdy (the channel bench reads it 20 us later, the gain, linearity and model benches
  10 us later), so nothing saw it. Cause: one comparison step served frames and trials alike,
  though only the search reads comp. Fix: rtl/notac_ctrl.sv raises c_cmp on post tick 8 in a
  search trial only; a frame raises drdy there and leaves the comparator idle, so comp keeps the
  last trial's decision in frames (the datasheet says so). Raising drdy once the kick had settled
  was the other way: it keeps a decision that nothing uses, delays the data, and costs a
  comparator decision's timepoints in every frame (the comparator-edge ring's some 600 a
  decision at tt and two edges of edge windows, benches/rig.inc); clocking in trials only
  removes them (channel_runtime in signoff/pending). The checks: the RTL bench
  (tests/rtl/notac_ctrl_tb.sv, `make rtl-test`) counts every tick with c_cmp high outside a
  search trial (cal_busy low) or with drdy high, and 24 comparator clocks for its four searches
  (35 passed, 0 failed; with the previous logic 3 failed: 104 ticks each, 37 clocks); the logic
  bench's schedule has c_cmp in trials only, its order rules add "comparator clocked outside a
  search trial" and "comparator clocked while drdy is high", and it reads a conversion's held
  value as drdy rises and checks the comparator's decision in trials only (failures 0, checks
  993, reset_unknowns 0 at `python3 -m notac.logic`; with the previous logic failures 86; the
  planted fault logic_az_cff_order still applies unchanged and gives failures 290). The
  channel bench's row ready_settled (the project's own) holds VOUT - VREFOUT 100 ns after each
  calibrated frame's drdy within 0.25 mV of its value 20 us later (channel_post.py, notac.held
  ready_errors, from the raw record hold_wave.txt with a timepoint at drdy + 100 ns): see "The
  held output at drdy" below for the figures.
- **The held output at drdy** (`signoff sim signoff/notac.toml channel --corner tt --at
  imb_ff=-50 --samples 0 -j 1 --out build/scratch/ch_tt`, one run, extracted core, the other
  blocks schematic): ready_err_mv -0.0001 (frames at rest, +2.5 g, -2.5 g: -0.0000, +0.0000,
  -0.0001 mV); the other figures as before (offset -5.1549 mV, span 1.0051 V, code 44, supply
  96.51 uA, search margin 0.827 mV). The calibrated transient kept 206,349 timepoints.
  A scratch copy of that run's generated deck with the previous logic's d_cosim library (built
  from rtl/notac_ctrl.sv as it stood before the fix; ngspice run by hand in
  build/scratch/ch_tt_prevlogic, the channel bench's post script then run on its folder) read
  ready_err_mv -0.6437 (+0.0074, -0.6437, +0.6384 mV at rest, +2.5 g, -2.5 g: the row fails),
  the kick peaking at -0.51, -3.54 and +3.23 mV about 1 ns after drdy, gone within 1 us, and
  again -0.0068, +0.6908, -0.6723 mV 100 ns after the clock's fall; every other figure within
  0.01 mV or 0.01 uA of the fixed run's. Its calibrated transient kept 207,417 timepoints: the
  fix saves 1,068 (0.5%), about 360 a frame, against the 206,349 left.

## Planted faults
Four slips, each a patch in tests/faults/ that the sign-off run applies to a copy of the project
(its first lines say that it is a deliberate test bug), each a [[fault]] aimed at one short row.
Each was shown on a scratch copy of the project with the patch applied (`patch -p1`), one run
each, against the same bench on the unpatched tree:
- **trim_bit3_seven_units** (signoff/notac.toml, fails spec:trim_dnl): bit 3 of notac_trim built
  from seven unit capacitors, one repeated instance left out. The step from code 7 to 8 is lost:
  `signoff sim ... trim --corner tt` on the copy gave dnl_lsb_max 1.03 steps (row: at most 0.5;
  the trim's capacitance a code, a parameter of the channel's model, moves with it). 52 s of CPU.
- **sh_cs_width_slip** (signoff/notac.toml, fails spec:sh_gain): the signal path's Cs drawn 5.15
  um wide instead of 51.5 um. `signoff sim ... sh --corner tt` on the copy: gain -0.935 (row
  -1.00 to -0.97; k 0.936, Gsf 0.999), k*Gsf being the model's held gain. 14 s of CPU.
- **core_dummy_ring_on_s** (signoff/notac_core.toml, fails lvs, build `make -B layout`): the dummy
  ring's bottom row of Metal5 drawn in one piece across the S spine, as its top row is. The
  match reports s and vss shorted. `signoff run signoff/notac_core.toml --only faults` caught it
  (13 s).
- **logic_az_cff_order** (signoff/notac.toml, fails spec:logic_bench): see "The logic's bench
  around the model" above.
Two slips that were tried first and not kept, because they did not make a passing row fail:
- The EXP-to-VEXC switch's PMOS gate on p1 instead of p1b: the exc bench read the same charge
  (-0.035%) and settling (30.6 ns). Cause: that PMOS, with its source near VEXC = 1 V and its
  body on AVDD, does not turn on with 1 V of |Vgs|; the NMOS carries the switch.
- The EXN-to-VEXC switch on phase p1: EXN floats while c_exc is low, and the exc bench's settling
  measure found no crossing, so the bench gave no figure: a failed run is no catch.
Not run: `signoff run signoff/notac.toml --only faults` (it runs every row on a clean copy first,
the channel among them); CI's whole run judges the three faults of signoff/notac.toml.

## Crossing runs after the drawn core (make crossings, outside CI)
- **The noise bench gave no figure at fast_hot with AVDD 3.0 V.** Its C_S deck's operating point
  needed ngspice's source stepping after gmin stepping failed, and the bench read the word
  "failed" in those warnings as a failed run, though the point was found and C_S printed. Fix: the
  two gmin-stepping warnings are left out of what the bench judges; a point that no method finds
  still ends in an Error line, which fails the run. `signoff sim ... noise --corner fast_hot --at
  vdd=3.0` (extracted core): 0.479 mg.
- **The noise bench's step deck settled on another operating point at ss, 85 C, passives bcs**
  (and at its base, slow_cold at 85 C): gmin and source stepping failed, the transient's own
  operating point was found, and the +FS and -FS copies of the core then differed by 46 fC
  against a signal of 112 fC, which the bench rejects. Fix: .nodeset of S and OUT at the
  auto-zeroed level in each copy, as the bench's .noise decks already had; the operating point
  then comes from gmin stepping, q_pos/q_neg +112.1/-112.1 fC, noise 0.481 mg there, and 0.427 mg
  at tt as before (`signoff sim ... noise --corner tt`).
- **core_tran misses its settling rows at fast MOS and -40 C** (ff_cold_rc_wcs, and its base,
  fast_hot at -40 C): settle_err 23.7 mV, OUT's auto-zeroed level 0.75 V instead of VREF2's 1.0 V.
  The OTA's own benches hold there (ota_dc 97.9 dB, ota_loop 83.7 deg). Cause and fix: the
  bench's start (section "Block benches on the channel's conditions"). After the fix, the
  crossing run again: settle_err 24.5 / 14.0 uV, inject 13.8 mV; every crossing run holds every
  row it prints (doc/results/crossings.md, the crossing report).
- **The crossings again on 2026-12-24** (`make crossings` from commit 0d803a5, the block benches
  unchanged since the run above; at low priority beside a sign-off run on a clean clone): every
  run held every row it prints, with the same figures, except ota_loop at ff_cold_rc_wcs, whose
  ngspice run was stopped by the script's 900-second limit while the sign-off run held all 8
  cores. Run again alone (`tools/crossings.py --bench ota_loop --crossing ff_cold_rc_wcs`, 30 s):
  pm_int 83.66 deg, pm_az 82.36 deg, as on 2026-12-23. In this report the "before the swap"
  column of core_tran at ff_cold_rc_wcs is empty (its base run's figures were not merged); the
  figures of the crossing itself are those of 2026-12-23. Not looked into further.
- **The crossings with the NMOS boost bias and the drawn core's leak cut, and the skewed MOS
  corners** (`make crossings CROSS_J=7` from commit b30e2cd, seven jobs at once, 9 minutes; then
  boost_loop again at every crossing from fc9d298 with its nodeset, above): every run held every
  row it prints. The skewed crossings (mos_sf, mos_fs at 85 and -40 C, AVDD 3.6 and 3.0 V, on the
  base corner's passives): ota_dc 98.3..110.6 dB (54.5..55.7 uA), ota_start 1 with f2
  0.208..0.260 V, boost_pm 73.9..74.8 deg, core_tran 20..23 / 15..20 uV, noise 0.363..0.479 mg; the
  noise rows at the hot crossings keep 4.2 to 4.9% of the limit (0.4756..0.4788 mg), the least at
  fs, 85 C, AVDD 3.0 V.

## The real-number model and its bench (bench model)
- **The model** (model/notac_model.sv, driven unchanged by rtl/notac_ctrl.sv through the channel's
  control names) is the channel's equations, one line each: the bridge's charge a rising EXP edge
  VEXC*(2dC + imb + (2*code - 63)*CU - c_half*CU); C1's share C1/(C1 + CX); OUT's step
  -GAIN*Qs/CF + V_INJ - LEAK*(OUT - VREF2) while integrating (GAIN: finite gain and S's load;
  V_INJ: what az and cff inject and the auto-zero leaves; LEAK: see below), from VREF2 + V_START
  after the conversion reset; the inverting S/H KSF*(VREF2 - OUT at shb opening) + V_PED; the
  replica VREFOUT = VREF2 + V_SF; the comparator with VOS_CMP; and seeded noise, Q_NOISE/CF a pulse
  and V_NOISE_HOLD once a conversion, so that the pulse part grows as sqrt(N).
- **Extraction** (benches/model/model_bench.py, arithmetic in notac/model_params.py with tests;
  every run through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner, notac_core as its
  extraction): the noise bench as it is (C1 from its ac run, CF from its step of notac_core,
  Q_NOISE = its q_pulse, V_NOISE_HOLD from its reset, last-pulse and S/H terms); the exc bench's
  deck (VEXC = edge charge / (C+ - C-)); an ac run at 1 kHz of the signal path at rest (CX = X's
  capacitance less C1) and of notac_trim alone at codes 0 and 63 (CU); a core step, the signal
  path (benches/model/signal_path.inc) for 8 pulses at +FS and -FS, fitted as a leaky integrator
  (GAIN, V_INJ, LEAK, V_START); the sh bench's deck (KSF, V_PED, V_SF); the comp bench's deck
  (VOS_CMP). Then the model in Icarus (noiseless) and the transistor channel with its logic
  (benches/rig.inc, the channel decks' solver options) for one conversion at +2.5 g, trim forced
  to code 32, imb 0, N = 24; fs_err_pct = |difference| / 0.5 V. sqrtn_dev_pct: the noisy model at
  rest, 400 conversions at each N = 24 ... 384 (seed 1), the largest deviation of sigma_N from
  a*sqrt(N) fitted through the five points in log-log.
- **First cut missed by a hair: the step shrinks over a conversion.** Without LEAK the model read
  0.496779 V against the transistors' 0.491934 V at tt (scratch run of the bench: fs_err 0.97%,
  row 1.0%). Cause: OUT's step a pulse is not constant; in the core step it falls by about 21 uV
  a pulse from 20.89 mV (+FS), as core_span's per-pulse charges already showed (115.6 / 114.5 /
  113.5 fC at pulses 1 / 12 / 23); the notes on span put it on cff's charge injection onto the
  floating P, which depends on P's level. Fix: the core step runs 8 pulses and is fitted as
  step = a - LEAK*(OUT - VREF2) (tt: LEAK = 1.06e-3 a pulse); the model then reads 0.492095 V.
- **LEAK checked at N = 48 against the gain bench.** With LEAK the model's gain ratio (slope
  between +-half scale, N = 48 over 24, tt parameters) is 1.975; without it 2.000. The README's
  2.004 (schematic, CI) is from before notac_core was drawn; the gain bench rerun on this branch's
  sources, notac_core as its extraction (`signoff sim signoff/notac.toml gain --corner tt
  --samples 0`, one run), gives 1.9778 (slopes 0.20006 and 0.39567 V/g): the model with LEAK
  is 0.15% from it, without LEAK 1.1%. A scratch 30-pulse copy of the core step at tt (same deck,
  NPUL = 30; about 11 minutes of wall time) shows no saturation: the signal step (half the
  difference of the +FS and -FS copies) falls evenly from 21.235 mV (pulse 1) to 20.694 mV
  (pulse 28), 21 uV a pulse, while OUT reaches VREF2 -+ 0.58 V. Both fit a leak toward VREF2; a
  drift in time since the conversion started is not ruled out (pulse count and OUT's level stay
  confounded in these runs), and the mechanism (cff's injection onto P, most likely) is not
  traced. The gain_ratio row still holds at tt (1.96 to 2.04), with 0.9% of margin.
- **Figures** (bench model, `signoff sim signoff/notac.toml model --corner C`, one run each; the
  model from Icarus, the transistors from the channel's schematic with notac_core as its
  extraction, one conversion at +2.5 g, trim code 32):

  | | tt | slow_cold | fast_hot |
  |---|---|---|---|
  | held, model / transistors (V) | 0.492095 / 0.491934 | 0.46701 / 0.46686 | 0.52002 / 0.51973 |
  | fs_err_pct (row <= 1.0) | 0.032 | 0.030 | 0.058 |
  | sqrtn_dev_pct (stretch <= 10) | 19.2 (missed) | 19.6 (missed) | 18.9 (missed) |
  | VEXC (V), CX / C1 / CF (pF), CU (fF) | 0.99965, 4.190 / 6.277 / 5.560, 2.132 | 0.99962, 4.202 / 6.892 / 6.103, 2.326 | 0.99968, 4.177 / 5.661 / 5.017, 1.937 |
  | GAIN, V_INJ (uV), LEAK | 0.98573, 571, 1.06e-3 | 0.98622, 486, 0.99e-3 | 0.98530, 672, 1.15e-3 |
  | KSF, V_PED (uV), V_SF (V), VOS_CMP (uV) | 0.99240, 14.5, 0.831, 27 | 0.99303, 15.7, 0.935, -1 | 0.99156, 13.3, 0.726, 130 |
  | Q_NOISE (fC), V_NOISE_HOLD (uV) | 0.1893, 96.5 | 0.1687, 82.6 | 0.2054, 109.1 |
  | CPU of the bench (s), of it the channel conversion | 616, 256 | 843, 340 | 665, 277 |

  In the sign-off run of 2026-12-24 (`.ci/run` on a clean clone, the logic's output drivers
  as sources in benches/rig.inc, which the bench's transistor conversion uses): fs_err_pct
  0.0444 / 0.0381 / 0.0701 and sqrtn_dev_pct 19.22 / 19.61 / 18.93 at tt / slow_cold / fast_hot.

  GAIN below 1 by 1.4% is what C1, CX and CF from separate runs leave to the step (CX from the
  ac run is 4.19 pF, where core_span's bookkeeping reads 4.51 pF on the extraction); the model
  uses the three with the GAIN that the step fits, so the product holds.
- **sqrt(N) missed** (stretch): sigma_N / (a*sqrt(N)) runs from 1.19 at N = 24 to 0.83 at
  N = 384 at tt. The rise at small N is V_NOISE_HOLD (96.5 uV once a conversion against
  Q_NOISE/CF*sqrt(24) = 167 uV: the S/H's kT/C, the reset's v(S, P), the last pulse and the
  S/H's output noise read once a frame); the fall at large N is LEAK, which pulls every sample's
  accumulated noise back a pulse. Without LEAK the scratch run read 12.0%.
- **Cost:** 10 to 14 minutes of wall time and 616 to 843 s of CPU a corner, against the 5 minutes
  aimed at: the channel conversion takes 256 to 340 s (190 us with the power-up and the logic's
  reset; timepoints not recorded in these runs), the 8-pulse core step about 130 s, the noise
  bench about 70 s, the sqrt(N) sweep on the model 80 s (2,000 frames in Icarus). The fast_hot
  and slow_cold runs shared the machine with each other and with a CI rehearsal.
- **Records on the model** (`make sine`, `make noise-sweep`, at tt with the parameters of the tt
  run above, copied to doc/results/model_params_tt.json): full-scale sine, 256 conversions,
  SNDR 65.3 / 63.2 / 60.6 / 58.0 / 55.1 dB at N = 24 / 48 / 96 / 192 / 384, SFDR 79.9 to
  70.5 dB (the model is linear: both are its noise; doc/results/model_sine.md); noise 191.7 uV
  at N = 24 to 531.7 uV at N = 384 (doc/results/model_noise.md). About 1 and 1.6 minutes.
- **Compared off its fitting point.** GAIN, V_INJ, LEAK and V_START are fitted at +-FS with code
  32 and imb 0, and the bench compared the model there only. It now compares three points, one
  transistor conversion each at N = 24 (one ngspice run a point, the trim forced): "fit", +2.5 g
  at imb 0 on code 32; "m50" and "p50", -2.5 g at imb -50 and +50 fF, each on the code that the
  logic's own search latches on the model at that imbalance (benches/model/notac_model_tb.sv
  +cal=1: six trials at N = 96, sensor at rest, noiseless model). The model's search stands in
  for the channel's because benches share no results and the channel's search on transistors
  costs six trials at N = 96 a point (576 excitation periods, more than the rest of the bench).
  It prints fs_err_pct_fit, fs_err_pct_m50 and fs_err_pct_p50, and fs_err_pct (the locked row
  model_agreement) as the worst of them (notac.model_params.worst_fs_err, with tests).
- **Failure found there: the imbalance's own capacitance.** The first run
  (`signoff sim signoff/notac.toml model --corner tt --samples 0 -j 1 --out
  build/scratch/model_tt`) read: fit 0.492060 / 0.491826 V (model / transistors, 0.0468 %FS);
  m50, code 44, -0.505303 / -0.507936 V (0.5264 %FS); p50, code 21, -0.500458 / -0.498519 V
  (0.3879 %FS). The transistors' held outputs at imb -50 and +50 fF differ by 1.9% for charges
  that differ by 1.0%; the model's by 1.0%. Cause: the imbalance sits on C+ and so adds to X's
  capacitance, C1/(C1 + CX) moving by about -+0.47% at +-50 fF (C1 6.28 pF, CX 4.19 pF at tt),
  where the model took CX at imb 0 for every imbalance. Fix: the model's share is
  C1/(C1 + CX + imb) (model/notac_model.sv; the logic bench's equations follow). Rerun
  (`... --out build/scratch/model_tt2`): fit 0.0468 %FS; m50, code 44, -0.507665 / -0.507936 V,
  0.0542 %FS; p50, code 21, -0.498143 / -0.498519 V, 0.0752 %FS; fs_err_pct 0.0752 (row
  <= 1.0 %FS), sqrtn_dev_pct 19.222 (unchanged: the sweep is at imb 0). The model's code at
  imb -50 fF, 44, is the one that the channel's search on transistors latched in the channel
  run at tt (build/scratch/ch_tt). With the fix, at slow_cold and fast_hot (`... --corner C
  --samples 0 -j 1 --out build/scratch/model_C`, one run each): fit 0.0551 / 0.0650 %FS; m50,
  codes 43 / 46, 0.0586 / 0.0608 %FS; p50, codes 22 / 20, 0.0761 / 0.0884 %FS; fs_err_pct
  0.0761 / 0.0884; sqrtn_dev_pct 19.557 / 18.888; 298 / 225 s of CPU, each conversion 11,973 to
  12,202 timepoints. The first run without the fix was at tt only.
- **Cost of the new points** (that run, tt): the three transistor conversions kept 12,194,
  12,143 and 12,140 timepoints with 39,525, 38,967 and 38,810 Newton iterations, 45.8, 40.1 and
  43.6 s of transient analysis; the two new ones add about 24,300 timepoints and 84 s of CPU to
  a bench of 234 s of CPU and 4 minutes of wall clock (with three other channel-level runs on
  the machine), and the model's two searches about 2 s. The 616 to 843 s of
  the figures above came before the logic's output drivers became sources and KLU.
