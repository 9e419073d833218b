* channel: the whole NOTAC channel on transistors with its logic in d_cosim, at imbalance imb_ff
*
* Supplies and references ramp up in 10 us; the logic's rst_n is released at t_rel = 120 us, once
* the references (100 ohm with 100 nF) have settled within 1e-4. Two transients in one run (the
* mismatch sample stays the same across them):
*  1. pre-trim: trim_force = 1 and trim_in = 32 (mid-code) held through reset; the search stays
*     pending and the first frame converts at N = 24 (offset_pretrim_mv).
*  2. calibrated: trim_force = 0; the search runs after reset (six trials at N = 96, sensor at rest),
*     then frames at N = 24: frame 1 at rest (offset_mv read 1 us before the frame ends, F7; iavdd_ua
*     averaged over that whole 1 ms frame), frame 2 at +2.5 g and frame 3 at -2.5 g (span_v from
*     VOUT - VREFOUT 20 us after each drdy). dC changes 1.5 us into a conversion reset, while X is
*     on VREF1. The frame times follow from the logic (the search ends 1.19194 ms after rst_n is
*     released, frames last 1 ms); the deck checks them against the logic's own busy output.
* The post script (benches/channel_post.py, notac.held) reads the records and prints
* offset_pretrim_mv, offset_mv, span_v, trim_code and ready_err_mv (VOUT - VREFOUT 100 ns after
* each calibrated frame's drdy against 20 us after it, the worst frame); the deck prints iavdd_ua. The sensor model's
* known answer (charge per edge) is the exc bench's q_err_pct, on the same benches/sensor.inc.
*
* Solver: gear integration, reltol = 1e-3, chgtol = 1e-12, KLU (in all three channel-level decks).
* KLU: the sparse solver refactors far more often at -40 C (slow_cold's runs took 1.5 to 1.7 times
* tt's); with KLU the three corners cost the same, and every held value stays within 0.3 mV of the
* referee at reltol 1e-4 (design notes, "The referee on the channel as it now stands"). Never
* for .noise, which it breaks.
* reltol = 1e-4 stops the run on 'timestep too small' at the first control edge after a long idle
* step; chgtol = 1e-12 halves the timepoints (charge is conserved at every step whatever its size:
* held values moved by 0.3 mV of 180 mV against the default). No cshunt: it put 10 fF on every
* node, the trim's MIM top plates on X among them, and took 6% off the span (design review R4);
* the stops it was added against came from steps that had grown too long at the control edges,
* which the edge-window timepoints of benches/rig.inc now keep short (doc/design-notes.md).
.option method=gear reltol=1e-3 chgtol=1e-12 klu
.csparam imb_cs={imb_ff}
.param force=1 tcode=32 t_rel=120u
.param t_frame2={t_rel + 2.19306m - 1u}
VRST a_rst 0 PWL(0 0 {t_rel} 0 {t_rel+2n} {dvdd})
* nsel = 0: N = 24
VNS2 a_ns2 0 0
VNS1 a_ns1 0 0
VNS0 a_ns0 0 0
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/rig.inc
.include $ROOT/spice/notac_channel.sp

* dC in fF: at rest, then +FS in frame 2 and -FS in frame 3 (each 1.5 us into that frame's reset)
VDC dcff 0 PWL(0 0 {t_frame2+1.5u} 0 {t_frame2+1.6u} 100 {t_frame2+1.0015m} 100 {t_frame2+1.0016m} -100)

* clock-edge timepoints of frames 2 and 3, as benches/rig.inc's VBP gives them from t = 0 (a solver
* measure: each source drives only its own resistor). Each starts on the last rising clock edge
* (62.5 ns + k x 125 ns) at or before 2 us ahead of its frame (t_rel + 1.19194 ms + 1 ms and
* + 2 ms), and each is stopped in the .control block below once its frame's conversion is done.
* The stop instants there are written as numbers for t_rel = 120 us: a change of t_rel or of the
* frame timing must move them too (the check after the run catches a moved search end only).
VBP2 bpclk2 0 PWL(0 0 125n 1) r=0 td={62.5n + 125n*floor((t_rel + 2.19194m - 2u - 62.5n)/125n)}
RBP2 bpclk2 0 1meg
VBP3 bpclk3 0 PWL(0 0 125n 1) r=0 td={62.5n + 125n*floor((t_rel + 3.19194m - 2u - 62.5n)/125n)}
RBP3 bpclk3 0 1meg
* read-out timepoint (a solver measure, not a signal: the bridge drives only its own resistor):
* the logic's drdy delayed by 100 ns puts a breakpoint at drdy + 100 ns, where the post script
* reads VOUT - VREFOUT from the raw record (hold_wave.txt) against its value 20 us later
* (ready_err_mv: the held output is valid from drdy on). Two timepoints a conversion.
ARDY d_drdy d_rdy100 rdyd100
.model rdyd100 d_buffer rise_delay=100n fall_delay=1p
ARDYB [d_rdy100] [rdy100] ewbridge_f
RRDY rdy100 0 1meg


.control
set wr_singlescale
set wr_vecnames
* no event-node history: the logic's 8 MHz clock would fill memory over a long run
esave none
save v(vout) v(vrefout) v(exp) v(exn) v(drdy) v(busy) v(l_exc) i(vavdd)
+ v(l_t0) v(l_t1) v(l_t2) v(l_t3) v(l_t4) v(l_t5) v(l_cmp) v(xch.out) v(x)

* ---- 1: pre-trim conversion ----
tran 1u 200u
linearize v(vout) v(vrefout) v(drdy)
wrdata pre_wave.txt v(vout) v(vrefout) v(drdy)

* ---- 2: search, then frames at rest, +FS, -FS ----
alterparam force=0
reset
* reset drops the save list: issue it again, or the next transient keeps every vector (design review R8)
save v(vout) v(vrefout) v(exp) v(exn) v(drdy) v(busy) v(l_exc) i(vavdd)
+ v(l_t0) v(l_t1) v(l_t2) v(l_t3) v(l_t4) v(l_t5) v(l_cmp) v(xch.out) v(x)
* The clock-edge timepoints are stopped where a frame idles (every control static from the end of
* its conversion, 54.5 us after the frame begins, to the frame's end): rig.inc's VBP 60 us into
* frame 1, VBP2 and VBP3 60 us into frames 2 and 3. An idle tick then costs nothing; with a
* timepoint on every edge it cost about 4, a fifth of the run's timepoints (design notes, "The
* channel run's cost").
* The instants follow from the frame timing, which the check after the run holds to 0.5 us.
stop when time > 1.37194m
tran 1u 3.39m
alter @vbp[pwl] = [ 0 0 1 0 ]
delete all
stop when time > 2.37194m
resume
alter @vbp2[pwl] = [ 0 0 1 0 ]
delete all
stop when time > 3.37194m
resume
alter @vbp3[pwl] = [ 0 0 1 0 ]
delete all
resume
meas tran t_cal when v(busy)=0.6 fall=1
* the dC steps assume the search ends 1.19194 ms after rst_n is released (t_rel): check it
let frame_timing_err_us = 1e6*abs(t_cal - 1.31194m)
if frame_timing_err_us > 0.5
  echo "ERROR: frame timing moved; the dC steps miss the conversion reset"
  quit 1
end
* each frame's conversion must end (drdy) at least 1 us before the stop instant that follows it,
* where its clock-edge timepoints end; a failed meas keeps the value set first, which fails
let t_rdy1 = 1
let t_rdy2 = 1
let t_rdy3 = 1
meas tran t_rdy1 when v(drdy)=0.6 rise=1
meas tran t_rdy2 when v(drdy)=0.6 rise=2
meas tran t_rdy3 when v(drdy)=0.6 rise=3
let rdy_room_us = 1e6*min(min(1.37194m - t_rdy1, 2.37194m - t_rdy2), 3.37194m - t_rdy3)
echo "rdy_room_us = $&rdy_room_us"
if rdy_room_us < 1
  echo "ERROR: a conversion ends later than 1 us before its stop instant (clock-edge timepoints)"
  quit 1
end
let t_f1 = t_cal + 1m
meas tran iavdd_avg avg i(vavdd) from=$&t_cal to=$&t_f1
let iavdd_ua = -1e6*iavdd_avg
echo "iavdd_ua = $&iavdd_ua"
* the raw record (every accepted timepoint) of the held output and drdy, before linearize: the
* settling at drdy + 100 ns needs the timepoint there, which a 1 us grid does not keep
wrdata hold_wave.txt v(vout) v(vrefout) v(drdy)
* held values, trim code, offsets and the search's six decisions (the comparator's clock l_cmp in
* each trial) are extracted by the post script from this record
linearize v(vout) v(vrefout) v(drdy) v(busy) v(l_t0) v(l_t1) v(l_t2) v(l_t3) v(l_t4) v(l_t5) v(l_cmp) v(xch.out) v(x)
wrdata cal_wave.txt v(vout) v(vrefout) v(drdy) v(busy) v(l_t0) v(l_t1) v(l_t2) v(l_t3) v(l_t4) v(l_t5) v(l_cmp) v(xch.out) v(x)
.endc
.end
