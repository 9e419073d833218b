// notac_logic_tb: self-checking bench of the logic (rtl/notac_ctrl.sv) driving the real-number
// model of the channel (model/notac_model.sv). The comparator that the logic reads is the model's.
//
// The bench holds its own reference of what the logic must do, tick by tick, from the header of
// rtl/notac_ctrl.sv, and of what the model must hold, from the model's equations:
//   a pulse moves OUT by  -GAIN*VEXC*(2dC + imb + Ctrim)*C1/(C1 + CX + imb)/CF + V_INJ,
//   Ctrim = (2*code - 63)*CU - half*CU,
//   held  = vout - vrefout = KSF*N*(GAIN*VEXC*(2dC + imb + Ctrim)*C1/(C1 + CX + imb)/CF - V_INJ) + V_PED,
//   comp  = held + VOS_CMP > 0.
// A search trial clears its bit when comp = 1, so the search ends on the largest code whose
// residual imb + (2*code - 64)*CU holds comp at 0:
//   code = floor(32 + (R_TH - imb)/(2*CU)), clamped to 0..63,
//   R_TH = (KSF*96*V_INJ - V_PED - VOS_CMP)/(KSF*96*GAIN*VEXC*C1/(C1 + CX + imb)/CF)
//   (the imbalance sits on C+ and adds to X's capacitance CX, taken at imb 0).
// At a code boundary the model's noise decides: where the argument of floor() lies within the
// noise allowance (6 sigma of the held noise at N = 96, in codes) of an integer K, both K - 1 and
// K are accepted (the one-LSB ambiguity). Held values are checked within 6 sigma of the model's
// noise: sigma^2 = KSF^2*N*(Q_NOISE/CF)^2 + V_NOISE_HOLD^2.
//
// Checks, each counted:
//   - every tick of a conversion or trial against the schedule of the header (reset ticks, each
//     period's edges, period N-1's tracking, the stretched last period, comparison, frame and
//     trial lengths), drdy, cal_busy, trim and the half step;
//   - the header's order rules, independent of tick numbers: az and cff never closed together
//     (az opens before cff closes, cff opens before az closes); EXP rises only with az open, cff
//     closed and X free, and falls only with az closed and cff open; in a conversion reset az
//     closed, cff open and EXP low; cff never with cfr; shs never with shh; shb opens only while
//     shs and cff are closed (sample in the integrate half); comparator clocked only on a held
//     output, only in a search trial (cal_busy high) and never while drdy is high (its clock
//     kicks VOUT and VREFOUT, which drdy declares valid); trim and the half step move only with
//     X on VREF1; one switch edge a tick at most;
//   - pulse counts (the logic's EXP edges and the model's integrated pulses), held output (read
//     as drdy rises in a conversion, at the comparator's clock in a trial) and the comparator's
//     decision in each trial against the equations above, at every nsel;
//   - the trim search: each trial's code from the comparator's answers, and the latched code
//     against the equations, at imbalances across the trim range and beyond it;
//   - nsel, trim_in and cal_req changed mid-conversion (taken at the next conversion reset),
//     trim_force held through reset (search pending) and released (search runs).
// Prints a FAIL line for each failed check, then "failures = N" and "checks = M". A time-out
// prints neither figure and ends with $fatal.
`timescale 1ns / 1ps
module notac_logic_tb #(
    // the model's parameters; defaults are the model's, with small offsets so that the bench's
    // equations meet the model's signs (injection, pedestal and comparator offset)
    parameter real VEXC = 1.0, CX = 4.82e-12, C1 = 6.231e-12, CF = 5.498e-12, CU = 2.13e-15,
    parameter real GAIN = 1.0, V_INJ = 20e-6, KSF = 0.992, V_PED = -1.5e-3, VOS_CMP = 3.0e-3,
    parameter real Q_NOISE = 0.19e-15, V_NOISE_HOLD = 45e-6, VREF2 = 1.0, V_SF = 0.9,
    parameter int SEED = 7
);
  // V of OUT a pulse per F on X, at imbalance imb (fF)
  function automatic real kq_of(input real imb);
    kq_of = GAIN * VEXC * C1 / (C1 + CX + imb * 1e-15) / CF;
  endfunction
  localparam int N_SEARCH = 96;
  localparam int FRAME = 8000;
  localparam int RESET = 32;
  localparam int POST = 20;

  logic clk = 0, rst_n = 0, cal_req = 0, trim_force = 1;
  logic [2:0] nsel = 0;
  logic [5:0] trim_in = 6'd20;
  wire c_exc, c_xrst, c_az, c_cff, c_cfr, c_shs, c_shb, c_shh, c_cmp, c_half, drdy, cal_busy, comp;
  wire [5:0] trim;
  real dc_ff = 0.0, imb_ff = 0.0, vout, vrefout, out;

  notac_ctrl ctrl (
      .clk, .rst_n, .nsel, .cal_req, .trim_force, .trim_in, .comp,
      .c_exc, .c_xrst, .c_az, .c_cff, .c_cfr, .c_shs, .c_shb, .c_shh, .c_cmp, .c_half,
      .trim, .drdy, .cal_busy);

  notac_model #(
      .VEXC(VEXC), .CX(CX), .C1(C1), .CF(CF), .CU(CU), .GAIN(GAIN), .V_INJ(V_INJ), .KSF(KSF),
      .V_PED(V_PED), .VOS_CMP(VOS_CMP), .Q_NOISE(Q_NOISE), .V_NOISE_HOLD(V_NOISE_HOLD),
      .SEED(SEED), .VREF2(VREF2), .V_SF(V_SF)
  ) model (
      .c_exc, .c_xrst, .c_az, .c_cff, .c_cfr, .c_shs, .c_shb, .c_shh, .c_cmp, .c_half, .trim,
      .dc_ff, .imb_ff, .comp, .vout, .vrefout, .out);

  always #62.5 clk = ~clk;

  // ------------------------------------------------------------------ checks
  integer checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  function automatic int n_of(input int s);
    n_of = (s == 0) ? 24 : (s == 1) ? 48 : (s == 2) ? 96 : (s == 3) ? 192 : 384;
  endfunction

  // held vout - vrefout after n pulses with charge balance cbal_ff (fF) on X
  function automatic real held_of(input int n, input real cbal_ff, input real imb);
    held_of = KSF * n * (kq_of(imb) * cbal_ff * 1e-15 - V_INJ) + V_PED;
  endfunction

  function automatic real sigma_of(input int n);
    sigma_of = $sqrt(KSF * KSF * n * (Q_NOISE / CF) * (Q_NOISE / CF) + V_NOISE_HOLD * V_NOISE_HOLD);
  endfunction

  function automatic real ctrim_ff(input int code, input bit half);
    ctrim_ff = ((2.0 * code - 63.0) - (half ? 1.0 : 0.0)) * CU * 1e15;
  endfunction

  // the search's result: the argument of floor() (see the header)
  function automatic real search_x(input real imb);
    real r_th_ff;
    r_th_ff = (KSF * N_SEARCH * V_INJ - V_PED - VOS_CMP) / (KSF * N_SEARCH * kq_of(imb)) * 1e15;
    search_x = 32.0 + (r_th_ff - imb) / (2.0 * CU * 1e15);
  endfunction

  function automatic int clamp_code(input int c);
    clamp_code = (c < 0) ? 0 : (c > 63) ? 63 : c;
  endfunction

  // noise allowance of the search, in codes: 6 sigma of the held noise over one code's step
  function automatic real search_tol(input real imb);
    search_tol = 6.0 * sigma_of(N_SEARCH) / (KSF * N_SEARCH * kq_of(imb) * 2.0 * CU);
  endfunction

  // ------------------------------------------------------------------ what the bench asks for
  // set by the stimulus; a conversion takes them at its reset (the moment its xrst closes)
  integer exp_nsel = 0;       // nsel as driven
  bit exp_force = 1;          // trim_force as driven
  integer exp_trim_in = 20;   // trim_in as driven
  bit exp_pend = 1;           // a search is requested (reset, cal_req) and not started
  real next_dc = 0.0, next_imb = 0.0;

  // ------------------------------------------------------------------ the conversion under way
  integer tk = 0;             // clock ticks (rising edges) since time 0
  always @(posedge clk) tk++;

  typedef enum {M_OFF, M_FIRST, M_RESET, M_CONV, M_POST, M_IDLE} mstate_t;
  mstate_t ms = M_OFF;
  integer t_rst = 0;          // tick of this conversion's reset start (xrst closes)
  integer t_prev_rst = -1;    // previous reset start
  bit prev_trial = 0;
  integer n_cur = 24;         // N of this conversion
  bit trial = 0;              // this conversion is a search trial
  integer trial_k = 0;        // its index 0..5
  integer code_try = 32;      // code under trial (bench's SAR, from the model's comparator)
  integer code_cal = 32;      // code latched by the last search (bench's copy)
  integer trim_cur = 32;      // trim expected in this conversion
  real dc_cur = 0.0, imb_cur = 0.0;
  integer conv_index = 0;     // conversions and trials so far
  integer done_count = 0;     // conversions and trials whose post phase ended
  integer conv_count = 0;     // normal conversions completed
  integer start_count = 0;    // resets begun
  integer searches = 0;       // searches completed
  integer search_code[$];     // latched codes, in order
  bit search_running = 0;

  // expected output state, updated tick by tick
  bit e_exc, e_xrst, e_az, e_cff, e_cfr, e_shs, e_shb, e_shh, e_cmp, e_half, e_drdy, e_busy;
  integer e_trim;

  integer sched_err = 0, order_err = 0;   // in this conversion
  integer exc_rises = 0;
  real held_seen = 0.0, held_exp = 0.0;
  always @(posedge c_exc) exc_rises++;

  // the conversion's expectations, taken at its reset
  task automatic start_conversion();
    t_prev_rst = t_rst;
    t_rst = tk;
    start_count++;
    sched_err = 0;
    order_err = 0;
    exc_rises = 0;
    if (search_running) begin
      trial = 1;
      trial_k++;
    end else if (exp_pend && !exp_force) begin
      trial = 1;
      trial_k = 0;
      code_try = 32;
      exp_pend = 0;
      search_running = 1;
    end else trial = 0;
    n_cur = trial ? N_SEARCH : n_of(exp_nsel);
    trim_cur = trial ? code_try : (exp_force ? exp_trim_in : code_cal);
    // the sensor is at rest in a search; both move only in a conversion reset
    dc_cur = trial ? 0.0 : next_dc;
    imb_cur = next_imb;
    dc_ff = dc_cur;
    imb_ff = imb_cur;
  endtask

  // the expected state of every output at offset r from the reset's start
  task automatic expect_at(input integer r);
    integer p, o, q, n;
    n = n_cur;
    e_xrst = 0; e_cfr = 0; e_cmp = 0; e_shs = 0; e_shb = 0; e_shh = 1;
    e_az = 1; e_cff = 0; e_exc = 0;
    if (r < RESET) begin
      e_xrst = (r <= 25);
      e_cfr = (r >= 1 && r <= 27);
      if (r == 2 && trial && trial_k == 0) e_busy = 1;
      if (r == 4) begin
        e_trim = trim_cur;
        e_half = trial;
      end
    end else if (r < RESET + 16 * n) begin
      p = (r - RESET) / 16;
      o = (r - RESET) % 16;
      if (p < n - 1) begin
        e_az = !(o <= 8);
        e_cff = (o >= 1 && o <= 7);
        e_exc = (o >= 2 && o <= 9);
        if (p == n - 2) begin
          e_shb = (o >= 11);
          e_shh = (o <= 11);
          e_shs = (o >= 13);
          if (o == 11) e_drdy = 0;
        end
      end else begin
        e_az = !(o <= 11);
        e_cff = (o >= 1 && o <= 10);
        e_exc = (o >= 2 && o <= 12);
        e_shb = (o <= 7);
        e_shs = (o <= 8);
        e_shh = (o >= 10);
      end
    end else begin
      q = r - RESET - 16 * n;
      e_cmp = trial && (q >= 8 && q <= 15);
      if (q == 8 && !trial) e_drdy = 1;
      if (q == POST && trial && trial_k == 5) e_busy = 0;
    end
  endtask

  // ------------------------------------------------------------------ the tick monitor
  // Outputs are sampled on the falling clock edge, half a tick after the flip-flops moved.
  logic [9:0] sw, sw_prev;
  logic [5:0] trim_prev;
  logic half_prev;
  bit first_sample = 1;
  string what;

  function automatic integer ones(input logic [9:0] v);
    ones = 0;
    for (int i = 0; i < 10; i++) ones += (v[i] === 1'b1);
  endfunction

  task automatic order_fail(input string rule);
    if (order_err == 0) $display("order: %s at %0d ns", rule, $time);
    order_err++;
  endtask

  always @(negedge clk) begin
    integer r, q;
    sw = {c_exc, c_xrst, c_az, c_cff, c_cfr, c_shs, c_shb, c_shh, c_cmp, drdy};
    if (ms != M_OFF) begin
      // the first reset after rst_n: xrst and cfr are already closed, so it shows first by
      // xrst opening (reset tick 26)
      if (ms == M_FIRST && sw_prev[8] === 1'b1 && c_xrst === 1'b0) begin
        start_conversion();
        t_rst = tk - 26;
        t_prev_rst = -1;
        e_trim = trim_cur;
        e_half = trial;
        ms = M_RESET;
      end else if (ms != M_FIRST && sw_prev[8] === 1'b0 && c_xrst === 1'b1) begin
        // a reset begins: frame length (conversion) or trial length
        if (ms != M_IDLE && ms != M_POST) order_fail("conversion reset before the previous conversion ended");
        start_conversion();
        if (t_prev_rst >= 0)
          check(t_rst - t_prev_rst == (prev_trial ? RESET + 16 * N_SEARCH + POST + 1 : FRAME),
                $sformatf("conversion %0d (trial %0d) began %0d ticks after the previous one (expected %0d)",
                          conv_index, trial ? trial_k : -1, t_rst - t_prev_rst,
                          prev_trial ? RESET + 16 * N_SEARCH + POST + 1 : FRAME));
        ms = M_RESET;
      end
      if (ms != M_FIRST) begin
        r = tk - t_rst;
        expect_at(r);
        if (r >= RESET && ms == M_RESET) ms = M_CONV;
        if (r >= RESET + 16 * n_cur && ms == M_CONV) ms = M_POST;
        // every output against the schedule
        if ({c_exc, c_xrst, c_az, c_cff, c_cfr, c_shs, c_shb, c_shh, c_cmp, c_half, drdy, cal_busy}
                !== {e_exc, e_xrst, e_az, e_cff, e_cfr, e_shs, e_shb, e_shh, e_cmp, e_half, e_drdy, e_busy}
            || trim !== 6'(e_trim)) begin
          if (sched_err == 0)
            $display("schedule: conversion %0d (trial %0d) tick %0d: got exc xrst az cff cfr shs shb shh cmp half drdy busy = %b%b%b%b%b%b%b%b%b%b%b%b trim %0d, expected %b%b%b%b%b%b%b%b%b%b%b%b trim %0d",
                     conv_index, trial ? trial_k : -1, r,
                     c_exc, c_xrst, c_az, c_cff, c_cfr, c_shs, c_shb, c_shh, c_cmp, c_half, drdy, cal_busy, trim,
                     e_exc, e_xrst, e_az, e_cff, e_cfr, e_shs, e_shb, e_shh, e_cmp, e_half, e_drdy, e_busy, e_trim);
          sched_err++;
        end
        // the post phase ends: the conversion's own checks
        if (ms == M_POST && r == RESET + 16 * n_cur + POST) begin
          finish_conversion();
          ms = M_IDLE;
        end
      end
      // ---- order rules of the header, on every tick, whatever the schedule says ----
      if (!first_sample) begin
        if (c_az === 1'b1 && c_cff === 1'b1) order_fail("az and cff closed together");
        if (sw_prev[9] === 1'b0 && c_exc === 1'b1 && !(sw_prev[7] === 1'b0 && sw_prev[6] === 1'b1
            && c_az === 1'b0 && c_cff === 1'b1 && c_xrst === 1'b0 && c_cfr === 1'b0))
          order_fail("EXP rose without az open, cff closed and X free");
        if (sw_prev[9] === 1'b1 && c_exc === 1'b0 && !(sw_prev[7] === 1'b1 && sw_prev[6] === 1'b0
            && c_az === 1'b1 && c_cff === 1'b0))
          order_fail("EXP fell without az closed and cff open");
        if ((c_xrst === 1'b1 || c_cfr === 1'b1) && !(c_az === 1'b1 && c_cff === 1'b0 && c_exc === 1'b0))
          order_fail("conversion reset with az open, cff closed or EXP high");
        if (c_cff === 1'b1 && c_cfr === 1'b1) order_fail("cff and cfr closed together");
        if (c_shs === 1'b1 && c_shh === 1'b1) order_fail("shs and shh closed together");
        if (sw_prev[3] === 1'b1 && c_shb === 1'b0 && !(c_shs === 1'b1 && c_cff === 1'b1))
          order_fail("shb opened without shs and cff closed");
        if (c_cmp === 1'b1 && !(c_shh === 1'b1 && c_shs === 1'b0 && c_shb === 1'b0))
          order_fail("comparator clocked without a held output");
        if (c_cmp === 1'b1 && cal_busy !== 1'b1)
          order_fail("comparator clocked outside a search trial");
        if (c_cmp === 1'b1 && drdy === 1'b1)
          order_fail("comparator clocked while drdy is high");
        if ((trim !== trim_prev || c_half !== half_prev) && c_xrst !== 1'b1)
          order_fail("trim or half step moved with X free");
        if (ones((sw ^ sw_prev) & 10'b1111111110) > 1) order_fail("two switch edges on one tick");
      end
      first_sample = 0;
    end
    sw_prev = sw;
    trim_prev = trim;
    half_prev = c_half;
  end

  // the comparator decides at its clock's rise, in a trial; the held value is read there too,
  // and as drdy rises in a conversion (valid from drdy on)
  always @(posedge c_cmp) held_seen = vout - vrefout;
  always @(posedge drdy) held_seen = vout - vrefout;

  task automatic finish_conversion();
    real tol, cbal;
    bit comp_exp;
    integer x_floor, code_exp;
    real x, frac;
    string kind;
    if (trial) kind = $sformatf("conversion %0d (search trial %0d)", conv_index, trial_k);
    else kind = $sformatf("conversion %0d", conv_index);
    cbal = 2.0 * dc_cur + imb_cur + ctrim_ff(trim_cur, trial);
    held_exp = held_of(n_cur, cbal, imb_cur);
    tol = 6.0 * sigma_of(n_cur) + 1e-9;
    check(sched_err == 0, $sformatf("%s (N %0d): %0d ticks off the schedule", kind, n_cur, sched_err));
    check(order_err == 0, $sformatf("%s (N %0d): %0d ticks against the order rules", kind, n_cur, order_err));
    check(exc_rises == n_cur, $sformatf("%s: %0d EXP pulses, expected %0d", kind, exc_rises, n_cur));
    check(model.n_pulse == n_cur, $sformatf("%s: the model integrated %0.0f pulses, expected %0d",
                                            kind, model.n_pulse, n_cur));
    check(held_seen > held_exp - tol && held_seen < held_exp + tol,
          $sformatf("%s: held %.6f V at N %0d dC %.3f fF imb %.3f fF trim %0d half %0d, expected %.6f +- %.6f V",
                    kind, held_seen, n_cur, dc_cur, imb_cur, trim_cur, trial, held_exp, tol));
    if (trial && (held_exp + VOS_CMP > tol || held_exp + VOS_CMP < -tol)) begin
      comp_exp = (held_exp + VOS_CMP > 0.0);
      check(comp === comp_exp, $sformatf("%s: comparator %b, expected %b (held %.6f V)", kind, comp, comp_exp, held_seen));
    end
    if (trial) begin
      // the logic's next code follows the comparator's answer (bit cleared on comp = 1)
      code_try = (comp === 1'b1) ? (code_try & ~(32 >> trial_k)) : code_try;
      if (trial_k < 5) code_try = code_try | (16 >> trial_k);
      else begin
        code_cal = code_try;
        search_running = 0;
        searches++;
        search_code.push_back(code_cal);
        // the latched code against the equations, with the one-LSB ambiguity at a boundary
        x = search_x(imb_cur);
        x_floor = $floor(x);
        frac = x - x_floor;
        code_exp = clamp_code(x_floor);
        if (frac < search_tol(imb_cur))
          check(code_cal == code_exp || code_cal == clamp_code(x_floor - 1),
                $sformatf("search at imb %.3f fF: code %0d, expected %0d or %0d (x = %.4f, on a boundary)",
                          imb_cur, code_cal, clamp_code(x_floor - 1), code_exp, x));
        else if (frac > 1.0 - search_tol(imb_cur))
          check(code_cal == code_exp || code_cal == clamp_code(x_floor + 1),
                $sformatf("search at imb %.3f fF: code %0d, expected %0d or %0d (x = %.4f, on a boundary)",
                          imb_cur, code_cal, code_exp, clamp_code(x_floor + 1), x));
        else
          check(code_cal == code_exp, $sformatf("search at imb %.3f fF: code %0d, expected %0d (x = %.4f)",
                                                imb_cur, code_cal, code_exp, x));
        $display("search %0d: imb %.3f fF, code %0d (x = %.4f)", searches, imb_cur, code_cal, x);
      end
    end else begin
      conv_count++;
      $display("conversion %0d: N %0d, dC %.3f fF, imb %.3f fF, trim %0d, held %.6f V (expected %.6f)",
               conv_index, n_cur, dc_cur, imb_cur, trim_cur, held_seen, held_exp);
    end
    prev_trial = trial;
    conv_index++;
    done_count++;
  endtask

  // ------------------------------------------------------------------ stimulus
  // Inputs change only where the logic may not take them: mid-conversion, or in the idle part of
  // a frame, never in a reset's first ticks.
  task automatic wait_done(input integer k);
    integer target;
    target = done_count + k;
    wait (done_count >= target);
  endtask

  task automatic wait_started(input integer k);
    integer target;
    target = start_count + k;
    wait (start_count >= target);
  endtask

  task automatic ticks(input integer k);
    repeat (k) @(posedge clk);
    #1;
  endtask

  task automatic set_nsel(input integer s);
    nsel = s[2:0];
    exp_nsel = s;
  endtask

  task automatic pulse_cal_req();
    cal_req = 1;
    ticks(4);
    cal_req = 0;
    exp_pend = 1;
  endtask

  // a search at imbalance imb (fF), then one conversion on its code at rest
  task automatic search_at(input real imb);
    next_imb = imb;
    next_dc = 0.0;
    ticks(100);  // in the idle part of the frame
    pulse_cal_req();
    wait_done(7);
  endtask

  integer s, k, c0, nb;
  real dcs[2];
  real imbs[$];
  real x_edge;

  initial begin
    // ---- trim_force held through reset: conversions on trim_in, the search stays pending ----
    trim_force = 1;
    exp_force = 1;
    trim_in = 6'd20;
    exp_trim_in = 20;
    set_nsel(0);
    next_imb = -30.0;
    next_dc = 60.0;
    dc_ff = next_dc;
    imb_ff = next_imb;
    ticks(3);
    #10 rst_n = 1;
    ms = M_FIRST;
    wait_done(1);
    check(searches == 0 && !search_running, "no search while trim_force was held through reset");
    // a cal_req while forced: still no search
    wait_started(1);
    ticks(200);
    pulse_cal_req();
    trim_in = 6'd41;  // mid-conversion: taken at the next reset
    exp_trim_in = 41;
    next_dc = -45.0;
    wait_done(2);
    check(searches == 0 && !search_running, "no search while trim_force is held, after a cal_req");

    // ---- release: the pending search runs at the next conversion reset ----
    wait_started(1);
    ticks(300);
    trim_force = 0;
    exp_force = 0;
    next_dc = 0.0;
    c0 = searches;
    wait_done(1 + 6 + 1);
    check(searches == c0 + 1, "the pending search ran after trim_force was released");

    // ---- conversions at every nsel (5..7 act as 384), the sensor at two values each ----
    dcs[0] = 100.0;
    dcs[1] = -73.5;
    for (s = 0; s < 8; s++) begin
      for (k = 0; k < 2; k++) begin
        ticks(100);  // idle part of the frame
        set_nsel(s);
        next_dc = dcs[k] * 24.0 / n_of(s) * (1.0 + 0.1 * s);
        wait_done(1);
      end
    end

    // ---- nsel changed mid-conversion: the running 384 stays, the next one is 24 ----
    set_nsel(4);
    next_dc = 5.0;
    wait_done(1);
    wait_started(1);
    ticks(RESET + 100 * 16);  // near period 100 of 384
    set_nsel(0);
    next_dc = 90.0;
    wait_done(2);

    // ---- cal_req and a new imbalance mid-conversion: the conversion ends on its own terms ----
    set_nsel(1);
    wait_done(1);
    wait_started(1);
    ticks(RESET + 20 * 16);
    next_imb = 47.0;
    next_dc = 0.0;
    c0 = searches;
    pulse_cal_req();
    wait_done(1);
    check(searches == c0 && search_running == 0, "cal_req mid-conversion did not start a search in it");
    wait_done(6 + 1);
    check(searches == c0 + 1, "the search ran after the mid-conversion cal_req");

    // ---- searches across the trim range and beyond it (saturation at 0 and 63) ----
    set_nsel(0);
    imbs = '{-250.0, -140.0, -134.0, -100.0, -61.7, -12.3, 0.0, 8.9, 33.3, 77.7, 120.0, 134.0, 140.0, 250.0};
    // and one imbalance exactly on a code boundary (the ambiguity is allowed there)
    x_edge = search_x(0.0) - 40.0;  // x = 40 at imb = x_edge*2*CU
    imbs.push_back(x_edge * 2.0 * CU * 1e15);
    foreach (imbs[i]) search_at(imbs[i]);
    nb = 0;
    foreach (search_code[i]) if (search_code[i] == 0 || search_code[i] == 63) nb++;
    check(nb >= 4, $sformatf("searches that ended on 0 or 63: %0d, at least the 4 beyond the range", nb));

    // ---- a final conversion with the sensor at full scale on the last code ----
    set_nsel(0);
    next_imb = 50.0;
    next_dc = 100.0;
    wait_done(1);

    check(conv_count >= 20, $sformatf("%0d conversions checked", conv_count));
    check(searches == imbs.size() + 2, $sformatf("%0d searches checked", searches));
    $display("logic bench: %0d conversions, %0d searches, %0d ms simulated", conv_count, searches, $time / 1000000);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #200ms;
    $display("FAIL: time-out at %0d ns (%0d conversions, %0d searches)", $time, conv_count, searches);
    $fatal(1, "time-out");
  end
endmodule
