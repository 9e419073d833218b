// Self-checking Icarus bench of notac_ctrl: timing of the period and the last period, frame
// length, pulse counts, trim search with a comparator model, mode changes (design-review F6) and
// trim_force through reset (second review, case 1), and the comparator clocked in search trials
// only, never while drdy declares the held output valid. Prints "rtl: N passed, M failed".
`timescale 1ns / 1ps
module notac_ctrl_tb;
  logic clk = 0, rst_n = 0, cal_req = 0, trim_force = 0, comp = 0;
  logic [2:0] nsel = 0;
  logic [5:0] trim_in = 6'd32;
  wire c_exc, c_xrst, c_az, c_cff, c_cfr, c_shs, c_shb, c_shh, c_cmp, c_half, drdy, cal_busy;
  wire [5:0] trim;
  integer passed = 0, failed = 0;
  integer target = 20;  // comparator model: residual positive when the code exceeds target

  notac_ctrl dut (.*);
  always #62.5 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // comparator model, read by the logic while c_cmp is high
  always @(posedge c_cmp) comp <= (trim > target);

  function automatic integer ones(input logic [9:0] v);
    ones = 0;
    for (int i = 0; i < 10; i++) ones += (v[i] === 1'b1);
  endfunction

  // ---- monitors ----
  integer exc_rises = 0, ticks = 0;
  logic [9:0] prev_sw;
  wire [9:0] sw = {c_exc, c_xrst, c_az, c_cff, c_cfr, c_shs, c_shb, c_shh, c_cmp, drdy};
  integer edges_same_tick_faults = 0, trim_move_faults = 0, x_faults = 0, overlap_faults = 0;
  integer cmp_frame_faults = 0, cmp_ready_faults = 0, cmp_rises = 0;
  always @(posedge c_cmp) cmp_rises++;
  logic [5:0] prev_trim;
  logic prev_half;
  always @(posedge c_exc) exc_rises++;
  always @(posedge clk) ticks++;
  always @(negedge clk) begin
    if (rst_n) begin
      // at most one switch edge a tick (drdy is no switch: it may move with one)
      if (ones((sw ^ prev_sw) & 10'b1111111110) > 1) begin
        if (edges_same_tick_faults == 0) $display("two edges at %0t: %b -> %b", $time, prev_sw, sw);
        edges_same_tick_faults++;
      end
      // trim bits and the half step move only while X is tied to VREF1
      if ((trim !== prev_trim || c_half !== prev_half) && !c_xrst) trim_move_faults++;
      // no unknown output once out of reset
      if ((^{sw, trim, c_half, cal_busy}) === 1'bx) begin
        if (x_faults == 0) $display("unknown at %0t: sw=%b trim=%b half=%b busy=%b", $time, sw, trim, c_half, cal_busy);
        x_faults++;
      end
      // Cf never on OUT and VREF2 at once; az and cff never both open while EXP moves is not
      // checked here (the plan allows it); S/H: shs and shh never closed together
      if ((c_cff && c_cfr) || (c_shs && c_shh)) overlap_faults++;
      // the comparator's clock kicks VOUT and VREFOUT: high only in a search trial, never with
      // drdy high (the held output is valid from drdy until the next conversion's tracking)
      if (c_cmp && !cal_busy) cmp_frame_faults++;
      if (c_cmp && drdy) cmp_ready_faults++;
    end
    prev_sw = sw;
    prev_trim = trim;
    prev_half = c_half;
  end

  // pulse count of the conversion that ends with the next drdy (a frame) or the next comparison
  // (a search trial)
  task automatic count_conversion(output integer n);
    @(posedge c_xrst);
    exc_rises = 0;
    @(posedge c_cmp or posedge drdy);
    n = exc_rises;
  endtask

  integer n, t0, t1, k;
  initial begin
    // ---- 1: reset with the trim forced: no search, conversions use trim_in (review case 1) ----
    trim_force = 1;
    trim_in = 6'd32;
    repeat (5) @(posedge clk);
    #10 rst_n = 1;
    repeat (3) @(posedge clk);
    check((^{sw, trim, c_half, cal_busy}) !== 1'bx, "outputs known right after reset");
    count_conversion(n);
    check(n == 24, $sformatf("forced: N = 24 pulses, got %0d", n));
    check(!cal_busy && !c_half, "forced: no search while trim_force is held");
    check(trim == 6'd32, "forced: trim follows trim_in");
    @(posedge drdy);
    check(1, "forced: drdy rises");
    // frame length: 8000 ticks between conversion resets
    @(posedge c_xrst) t0 = ticks;
    @(posedge c_xrst) t1 = ticks;
    check(t1 - t0 == 8000, $sformatf("frame of 8000 ticks, got %0d", t1 - t0));

    // ---- 2: release the force: the pending search runs at the next conversion reset ----
    target = 20;
    trim_force = 0;
    @(posedge cal_busy);
    check(1, "search starts after trim_force is released");
    for (k = 0; k < 6; k++) begin
      if (k == 0) begin
        // cal_busy rises inside the first trial's reset: count from here
        exc_rises = 0;
        @(posedge c_cmp);
        n = exc_rises;
      end else count_conversion(n);
      check(n == 96, $sformatf("trial %0d at N = 96, got %0d", k, n));
      check(c_half, "half step on during the search");
    end
    @(negedge cal_busy);
    @(posedge c_xrst);
    repeat (6) @(posedge clk);
    check(trim == 6'(target), $sformatf("search latched %0d, expected %0d", trim, target));
    check(!c_half, "half step off after the search");

    // ---- 3: nsel 5..7 act as 384; a change mid-conversion waits for the reset ----
    nsel = 3'd6;
    count_conversion(n);
    check(n == 384, $sformatf("nsel 6 gives 384, got %0d", n));
    @(posedge c_xrst);
    exc_rises = 0;
    repeat (40 + 100 * 16) @(posedge clk);
    nsel = 3'd0;  // at period ~100 of a 384-pulse conversion
    @(posedge drdy);
    check(exc_rises == 384, $sformatf("nsel change mid-conversion ignored, got %0d", exc_rises));
    count_conversion(n);
    check(n == 24, $sformatf("nsel 0 taken at the next reset, got %0d", n));

    // ---- 4: cal_req mid-conversion: the search waits for the next reset, each trial resets ----
    target = 45;
    @(posedge c_xrst);
    repeat (100) @(posedge clk);
    cal_req = 1;
    repeat (4) @(posedge clk);
    cal_req = 0;
    check(!cal_busy, "cal_req does not break the running conversion");
    @(posedge cal_busy);
    @(negedge cal_busy);
    @(posedge c_xrst);
    repeat (6) @(posedge clk);
    check(trim == 6'(target), $sformatf("second search latched %0d, expected %0d", trim, target));

    // ---- 5: edges of extreme targets ----
    for (k = 0; k < 2; k++) begin
      target = k ? 63 : 0;
      @(posedge c_xrst);
      cal_req = 1;
      repeat (4) @(posedge clk);
      cal_req = 0;
      @(negedge cal_busy);
      @(posedge c_xrst);
      repeat (6) @(posedge clk);
      check(trim == 6'(target), $sformatf("search to %0d, got %0d", target, trim));
    end

    check(edges_same_tick_faults == 0, $sformatf("two switch edges on one tick: %0d", edges_same_tick_faults));
    check(trim_move_faults == 0, $sformatf("trim moved outside the reset: %0d", trim_move_faults));
    check(x_faults == 0, $sformatf("unknown outputs: %0d", x_faults));
    check(overlap_faults == 0, $sformatf("cff with cfr or shs with shh: %0d", overlap_faults));
    check(cmp_frame_faults == 0, $sformatf("comparator clocked outside a search trial: %0d ticks", cmp_frame_faults));
    check(cmp_ready_faults == 0, $sformatf("comparator clocked while drdy is high: %0d ticks", cmp_ready_faults));
    // four searches of six trials each, one comparator clock a trial and none in a frame
    check(cmp_rises == 24, $sformatf("comparator clocks: %0d, expected 24 (six a search)", cmp_rises));
    $display("rtl: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #300ms;
    $display("FAIL: time-out");
    $display("rtl: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end
endmodule
