# NOTAC review table

One row for each finding F1 to F9 of the plan's design review ("NOTAC design review of the
plan"): the finding, where the design handles it, the test or run that shows it, and its status
now. Figures are from the schematic; the run that gave each is named.

| # | finding | where the design handles it | shown by | status |
|---|---|---|---|---|
| F1 | the S/H had no hold phase | notac_sh: hold switch shh ties T to VREF2, follower on the shb plate B (inverting bottom-plate S/H), replica path for VREFOUT; comparator clocked 1.75 us after shh closes | sh bench: gain -0.992, pedestal -0.004 mV (tt); channel bench: span +1.0022 V and offset -0.72 mV at tt, imb -50 fF (scratch run) | S/H met; channel rows open where runs stop (signoff/pending) |
| F2 | the sampling window could not settle | notac_ctrl: tracking starts in the auto-zero half of period N-1 (shb closes 11, shh opens 12, shs closes 13), last integrate half stretched, shb opens 6 ticks (750 ns) after the edge | linearity bench in alternating order -FS, +FS, ...: 0.032 %FS at slow_cold, 0.058 %FS at fast_hot (scratch runs); ota_loop with Cs on OUT: 83.9 deg (tt); sh bench settle_ns 616 (tt) | met at slow_cold and fast_hot; the tt run stops at 491.6 us (signoff/pending) |
| F3 | the search truncates; an N-independent offset keeps 3/4 | notac_trim: half-step Cu on EXN during the search only; notac_ctrl: comp = 1 clears the bit, the search finds the largest code with residual <= 0 at the half step | trim bench: half step -0.500 LSB, range +-134 fF, DNL 2e-5 LSB (tt); RTL bench: search to the comparator model's code; channel offset_cal: -0.72 mV (tt, -50 fF), -3.75 mV (fast_hot, +50 fF) in scratch runs | trim and logic met; channel offset met where the run reaches its end, open elsewhere |
| F4 | level shifters at ss, -40 C, DVDD 1.08 V, AVDD 3.6 V | notac_lsh: current-limited latch (0.4u/3u pull-ups against 2u/0.45u pull-downs), no static current; true and complement from kit cells | row lsh_delay_f4 (slow_cold with AVDD 3.6 V, 20 samples): worst 3.43 ns against 20 ns in a corner run of the block bench | met in that run; kept as a row |
| F5 | output swing and finite gain at ss, -40 C, 3.0 V, cap bcs | notac_ota: regulated output cascode, >= 93 dB over OUT = 0.4..1.6 V | row ota_dc_gain: 107.7 dB tt, 113.2 slow_cold, 93.6 fast_hot (ota_dc) | met at the three corners; the cap-bcs crossing run is open |
| F6 | mode changes break a conversion or the search | notac_ctrl: nsel, cal_req, trim_force registered at tick 2 of the conversion reset; 5..7 act as 384; count ends on >= N; each trial has its own reset; trim moves only while xrst holds X | RTL bench (make rtl-test): nsel change at period 100 of 384, nsel 6, cal_req mid-conversion, trim moves only in reset: 32 passed, 0 failed | met (RTL) |
| F7 | Cs floating through the hold | T tied to VREF2 by shh in hold, so B sees Cs; offset read 1 us before the frame ends | sh_droop: -0.003..0.012 mV (tt), up to 0.51 mV (fast_hot) over 900 us; channel offset_mv at the end of the frame: -3.75 mV at fast_hot, +50 fF (scratch run) | S/H met; channel read at the end of the frame |
| F8 | the noise budget counted one per-pulse term at 27 C only | noise bench prints q_az, q_int, q_exc, kT/Cf, the OUT sample and both S/H paths; Cl = 6 pF | noise bench: 0.432 / 0.368 / 0.495 mg at tt / slow_cold / fast_hot (tail 20 uA), with Qs(FS) = 111 fC from the capacitances on X | met on the estimate with little margin at fast_hot; the followers' 1/f term and the load of design review R2 are not yet counted (signoff/pending) |
| F9 | the gain budget overran the span row | C1 = 6 pF (<= 6.5 pF), Cf = 4.97 pF from the gain deck's span | span and span_tt on the channel bench: 1.0022 V (tt, -50 fF), 1.0478 V (fast_hot, +50 fF) in scratch runs; gain-deck slopes 0.998 / 0.948 / 1.052 V at tt / slow_cold / fast_hot | within the span rows where the runs reach their end; open elsewhere |
