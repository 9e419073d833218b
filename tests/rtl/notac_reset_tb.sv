// notac_reset_tb: reset test of the logic (rtl/notac_ctrl.sv) in Icarus, with the real-number
// model (model/notac_model.sv) as its comparator. Every output of the logic is looked at on each
// falling clock edge, and right after each reset assertion, from the first assertion of rst_n
// to the end; an output bit that is ever x or z there counts once in reset_unknowns.
//
// The run: power-up with every flip-flop unknown and rst_n high for 300 ns; rst_n falls between
// clock edges with the inputs unknown (nsel, cal_req, trim_force, trim_in are x while rst_n is
// low, and known 2 ticks before it rises); the search after reset and a conversion; then rst_n
// falls again, between clock edges, in the middle of a conversion's integration, and the search
// and a conversion follow once more.
// Prints "reset_samples = S" (instants looked at) and "reset_unknowns = N". A time-out prints
// neither and ends with $fatal.
`timescale 1ns / 1ps
module notac_reset_tb;
  logic clk = 0, rst_n = 1, cal_req = 0, trim_force = 0;
  logic [2:0] nsel = 0;
  logic [5:0] trim_in = 6'd32;
  wire c_exc, c_xrst, c_az, c_cff, c_cfr, c_shs, c_shb, c_shh, c_cmp, c_half, drdy, cal_busy, comp;
  wire [5:0] trim;
  real dc_ff = 0.0, imb_ff = 25.0, vout, vrefout, out;

  notac_ctrl ctrl (
      .clk, .rst_n, .nsel, .cal_req, .trim_force, .trim_in, .comp,
      .c_exc, .c_xrst, .c_az, .c_cff, .c_cfr, .c_shs, .c_shb, .c_shh, .c_cmp, .c_half,
      .trim, .drdy, .cal_busy);

  notac_model model (
      .c_exc, .c_xrst, .c_az, .c_cff, .c_cfr, .c_shs, .c_shb, .c_shh, .c_cmp, .c_half, .trim,
      .dc_ff, .imb_ff, .comp, .vout, .vrefout, .out);

  always #62.5 clk = ~clk;

  function automatic string name_of(input int i);  // bit 17 - i of outs
    case (i)
      0: name_of = "c_exc";
      1: name_of = "c_xrst";
      2: name_of = "c_az";
      3: name_of = "c_cff";
      4: name_of = "c_cfr";
      5: name_of = "c_shs";
      6: name_of = "c_shb";
      7: name_of = "c_shh";
      8: name_of = "c_cmp";
      9: name_of = "c_half";
      16: name_of = "drdy";
      17: name_of = "cal_busy";
      default: name_of = $sformatf("trim[%0d]", 15 - i);
    endcase
  endfunction
  wire [17:0] outs = {c_exc, c_xrst, c_az, c_cff, c_cfr, c_shs, c_shb, c_shh, c_cmp, c_half, trim,
                      drdy, cal_busy};
  bit watching = 0;
  bit [17:0] seen_unknown = '0;
  integer samples = 0, unknowns = 0;

  task automatic look();
    samples++;
    for (int i = 0; i < 18; i++)
      if (outs[17-i] !== 1'b0 && outs[17-i] !== 1'b1 && !seen_unknown[17-i]) begin
        seen_unknown[17-i] = 1;
        $display("FAIL: %s is %b at %0d ns", name_of(i), outs[17-i], $time);
      end
  endtask

  always @(negedge clk) if (watching) look();

  task automatic assert_reset();
    #20;  // between clock edges
    rst_n = 0;
    #1 watching = 1;
    look();  // the asynchronous reset's own result, before any clock edge
  endtask

  initial begin
    // power-up: flip-flops unknown, rst_n high, inputs unknown
    nsel = 'x;
    cal_req = 'x;
    trim_force = 'x;
    trim_in = 'x;
    #300;
    @(posedge clk);
    assert_reset();
    repeat (6) @(posedge clk);
    nsel = 0;
    cal_req = 0;
    trim_force = 0;
    trim_in = 6'd32;
    repeat (2) @(posedge clk);
    #20 rst_n = 1;
    // the search (six trials) and a conversion
    @(negedge cal_busy);
    @(posedge drdy);
    // a second reset, in the integrate half of a period of the next conversion
    @(posedge c_xrst);
    repeat (32 + 5 * 16 + 4) @(posedge clk);
    assert_reset();
    repeat (5) @(posedge clk);
    #20 rst_n = 1;
    @(negedge cal_busy);
    @(posedge drdy);
    repeat (20) @(posedge clk);
    for (int i = 0; i < 18; i++) unknowns += seen_unknown[i];
    $display("reset test: %0d ms simulated", $time / 1000000);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL: time-out at %0d ns", $time);
    $fatal(1, "time-out");
  end
endmodule
