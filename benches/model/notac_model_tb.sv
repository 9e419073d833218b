// notac_model_tb: the logic (rtl/notac_ctrl.sv) driving the real-number model (model/notac_model.sv).
// The model's parameters are this bench's (set with iverilog -P by the model bench); the run is
// set by plusargs:
//   +nsel=K        N = 24, 48, 96, 192, 384 for K = 0..4          (default 0)
//   +trim=C        forced trim code (trim_force = 1)              (default 32)
//   +dc=F +imb=F   sensor dC and imbalance in fF                  (default 100, 0)
//   +conv=M        conversions to print                           (default 1)
//   +sine_len=L +sine_cyc=J +sine_amp=A   dC of conversion k = A*sin(2*pi*J*k/L) fF (sine record)
//   +cal=1         trim_force = 0: the logic's trim search runs after reset with the sensor at
//                  rest (dC = 0, imb as set), then the conversions follow on the latched
//                  code, printed as "code C" at the first drdy   (default 0: trim forced)
// Prints one line a conversion as drdy rises (the held value is valid from drdy on; the
// comparator is clocked in search trials only, so COMP is the last trial's): "held K DC_FF VDIFF_V COMP".
`timescale 1ns / 1ps
module notac_model_tb #(
    parameter real VEXC = 1.0, CX = 4.82e-12, C1 = 6.231e-12, CF = 5.498e-12, CU = 2.13e-15,
    parameter real GAIN = 1.0, V_INJ = 0.0, LEAK = 0.0, V_START = 0.0, KSF = 0.992, V_PED = 0.0, VOS_CMP = 0.0,
    parameter real Q_NOISE = 0.19e-15, V_NOISE_HOLD = 45e-6, VREF2 = 1.0, V_SF = 0.9,
    parameter int SEED = 1
);
  logic clk = 0, rst_n = 0, cal_req = 0, trim_force = 1;
  logic [2:0] nsel = 0;
  logic [5:0] trim_in = 6'd32;
  wire c_exc, c_xrst, c_az, c_cff, c_cfr, c_shs, c_shb, c_shh, c_cmp, c_half, drdy, cal_busy, comp;
  wire [5:0] trim;
  real dc_ff = 100.0, imb_ff = 0.0, vout, vrefout, out;
  real dc0, amp;
  integer conv = 1, k = 0, sine_len = 0, sine_cyc = 1, nsel_i = 0, trim_i = 32, cal = 0;
  bit rest = 0;  // sensor held at rest (dC = 0) until the search has latched its code

  notac_ctrl ctrl (
      .clk, .rst_n, .nsel, .cal_req, .trim_force, .trim_in, .comp,
      .c_exc, .c_xrst, .c_az, .c_cff, .c_cfr, .c_shs, .c_shb, .c_shh, .c_cmp, .c_half,
      .trim, .drdy, .cal_busy);

  notac_model #(
      .VEXC(VEXC), .CX(CX), .C1(C1), .CF(CF), .CU(CU), .GAIN(GAIN), .V_INJ(V_INJ), .LEAK(LEAK), .V_START(V_START), .KSF(KSF),
      .V_PED(V_PED), .VOS_CMP(VOS_CMP), .Q_NOISE(Q_NOISE), .V_NOISE_HOLD(V_NOISE_HOLD),
      .SEED(SEED), .VREF2(VREF2), .V_SF(V_SF)
  ) dut (
      .c_exc, .c_xrst, .c_az, .c_cff, .c_cfr, .c_shs, .c_shb, .c_shh, .c_cmp, .c_half, .trim,
      .dc_ff, .imb_ff, .comp, .vout, .vrefout, .out);

  always #62.5 clk = ~clk;

  function automatic real dc_of(input integer i);
    dc_of = (sine_len > 0) ? amp * $sin(2.0 * 3.14159265358979 * sine_cyc * i / sine_len) : dc0;
  endfunction

  // the sensor moves only in the conversion reset
  always @(posedge c_cfr) dc_ff = rest ? 0.0 : dc_of(k);

  // (cal_busy's first move, x to 0 at reset, is a negedge too: wait for the search to start)
  bit busy_seen = 0;
  always @(posedge cal_busy) busy_seen = 1;
  always @(negedge cal_busy) if (busy_seen) rest = 0;

  always @(posedge drdy) begin
    if (cal != 0 && k == 0) $display("code %0d", trim);
    $display("held %0d %.6f %.9f %0d", k, dc_ff, vout - vrefout, comp);
    k = k + 1;
    if (k >= conv) $finish;
  end

  initial begin
    dc0 = 100.0;
    amp = 100.0;
    void'($value$plusargs("nsel=%d", nsel_i));
    void'($value$plusargs("trim=%d", trim_i));
    void'($value$plusargs("dc=%f", dc0));
    void'($value$plusargs("imb=%f", imb_ff));
    void'($value$plusargs("conv=%d", conv));
    void'($value$plusargs("sine_len=%d", sine_len));
    void'($value$plusargs("sine_cyc=%d", sine_cyc));
    void'($value$plusargs("sine_amp=%f", amp));
    void'($value$plusargs("cal=%d", cal));
    nsel = nsel_i[2:0];
    trim_in = trim_i[5:0];
    trim_force = (cal == 0);
    rest = (cal != 0);
    dc_ff = rest ? 0.0 : dc_of(0);
    #300 rst_n = 1;
  end
endmodule
