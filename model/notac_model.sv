// notac_model: real-number model of the NOTAC analog channel (exciter, bridge, trim, core, S/H,
// comparator), driven by rtl/notac_ctrl.sv through the channel's own control names.
//
// Equations (architecture, section 1, and the trim block's schematic):
//   rising c_exc edge while integrating (c_az = 0, c_cff = 1):
//     Ctrim = (2*code - 63)*CU - c_half*CU      (the half-step unit sits on EXN: -CU a pulse)
//     Qe    = VEXC*(2*dC + imb + Ctrim)         (charge on X; C+ = 1 pF + dC + imb, C- = 1 pF - dC)
//     Qs    = Qe*C1/(C1 + CX + imb)             (share that C1 passes to the summing node; CX is
//                                               X's capacitance at imb 0, and imb on C+ adds to it)
//     OUT  += -GAIN*Qs/CF + V_INJ - LEAK*(OUT - VREF2) + n*Q_NOISE/CF   (n: seeded standard normal)
//   falling c_exc edge (auto-zero half): absorbed by the OTA through az, OUT's charge is kept.
//   conversion reset (c_cfr = 1): Cf's free plate on VREF2, the integrator restarts at
//     VREF2 + V_START (what cfr opening and the first cff closing leave on Cf).
//   GAIN is the OTA's finite gain and the charge lost to S's load, V_INJ what az and cff inject
//   and the auto-zero leaves on S a pulse, LEAK the part of cff's injection onto the floating
//   plate P that follows P's level (OUT's step shrinks by about 2% over a full-scale conversion):
//   all three from a core step of the signal path.
//   S/H (inverting, bottom plate): B tracks VREF2 while c_shs = 1 and c_shb = 1; the sample is
//     taken when shb opens (OUT at that instant); when shh ties T to VREF2 the held difference is
//     vout - vrefout = KSF*(VREF2 - OUT_sampled) + V_PED + m*V_NOISE_HOLD  (+2.5 g: +0.5 V).
//   comparator: comp = (vout - vrefout + VOS_CMP > 0), decided at the rising edge of c_cmp (the
//     logic clocks it in search trials only).
// Noise comes from $dist_normal with SEED, one draw a pulse and one a sample, so that the held
// noise grows as sqrt(N) times Q_NOISE/CF plus a fixed V_NOISE_HOLD.
//
// Defaults: round nominal values for a quick run; the model bench (benches/model/model_bench.py,
// notac/model_params.py) sets every one of them from block runs at its corner.
`timescale 1ns / 1ps

module notac_model #(
    parameter real VEXC         = 1.0,       // V, exciter swing (EXP high minus EXP low)
    parameter real CX           = 4.82e-12,  // F, capacitance on X besides C1 at imb 0 (bridge, Cp, trim, wiring)
    parameter real C1           = 6.231e-12, // F, input capacitor from X to the summing node S
    parameter real CF           = 5.498e-12, // F, integrating capacitor
    parameter real CU           = 2.13e-15,  // F, trim unit capacitor
    parameter real GAIN         = 1.0,       // 1, per-pulse OUT step over the ideal -Qs/CF (loop-gain loss)
    parameter real V_INJ        = 0.0,       // V, OUT step of a pulse with no charge on X (az/cff injection, residual)
    parameter real LEAK         = 0.0,       // 1, share of OUT - VREF2 lost a pulse (cff's injection on P)
    parameter real V_START      = 0.0,       // V, OUT when the first integrate half starts, against VREF2
    parameter real KSF          = 0.992,     // 1, k*Gsf of the S/H (held difference over VREF2 - OUT)
    parameter real V_PED        = 0.0,       // V, held vout - vrefout with OUT = VREF2
    parameter real VOS_CMP      = 0.0,       // V, comparator input offset (added to vout - vrefout)
    parameter real Q_NOISE      = 0.19e-15,  // C, rms noise charge a pulse on CF
    parameter real V_NOISE_HOLD = 45e-6,     // V, rms noise of the held difference, once a sample
    parameter int  SEED         = 1,         // seed of the noise sequence
    parameter real VREF2        = 1.0,       // V, integrator and S/H reference
    parameter real V_SF         = 0.9        // V, follower level shift: vrefout = VREF2 + V_SF
) (
    input  logic       c_exc,
    input  logic       c_xrst,
    input  logic       c_az,
    input  logic       c_cff,
    input  logic       c_cfr,
    input  logic       c_shs,
    input  logic       c_shb,
    input  logic       c_shh,
    input  logic       c_cmp,
    input  logic       c_half,
    input  logic [5:0] trim,
    input  real        dc_ff,    // fF, sensor dC (+100 fF = +2.5 g, 40 fF/g)
    input  real        imb_ff,   // fF, bridge imbalance on C+
    output logic       comp,     // 1 when vout > vrefout at the rising edge of c_cmp
    output real        vout,     // V, held output of the signal path
    output real        vrefout,  // V, held output of the replica path
    output real        out       // V, OTA output (for plots)
);

  localparam int NSCALE = 1000000;  // $dist_normal returns an integer: sd of NSCALE, then scaled

  integer seed_r;
  real v_int;      // V, OUT while Cf's free plate is on OUT (integrator state)
  real v_samp;     // V, OUT when shb opened
  real v_held;     // V, held vout - vrefout
  real ctrim;      // F, trim capacitance seen by a rising edge
  real qe, qs;     // C, charge on X and through C1 a pulse
  real n_pulse;    // count of integrated pulses this conversion (for inspection)

  // standard normal draws from the seeded sequence ($dist_normal updates seed_r)
`define NOTAC_STD_NORMAL ($dist_normal(seed_r, 0, NSCALE) / real'(NSCALE))

  initial begin
    seed_r  = SEED;
    v_int   = VREF2 + V_START;
    v_samp  = VREF2;
    v_held  = V_PED;
    n_pulse = 0.0;
    comp    = 1'b0;
  end

  // conversion reset: P on VREF2, the integrator starts from VREF2
  always @(posedge c_cfr) begin
    v_int   = VREF2 + V_START;
    n_pulse = 0.0;
  end

  // rising excitation edge while integrating: one packet of charge into Cf
  always @(posedge c_exc) begin
    if (!c_az && c_cff && !c_cfr) begin
      ctrim   = (2.0 * trim - 63.0) * CU - (c_half ? CU : 0.0);
      qe      = VEXC * (2.0 * dc_ff * 1e-15 + imb_ff * 1e-15 + ctrim);
      qs      = qe * C1 / (C1 + CX + imb_ff * 1e-15);
      v_int   = v_int - GAIN * qs / CF + V_INJ - LEAK * (v_int - VREF2)
                + `NOTAC_STD_NORMAL * Q_NOISE / CF;
      n_pulse = n_pulse + 1.0;
    end
  end

  // OUT: the integrator while Cf is on it, the auto-zeroed level (VREF2) otherwise
  always @* out = (c_cff && !c_cfr) ? v_int : VREF2;

  // S/H: bottom-plate sample when shb opens while T tracks OUT
  always @(negedge c_shb) if (c_shs) v_samp = out;

  // hold: T to VREF2 moves B by KSF*(VREF2 - OUT_sampled)
  always @(posedge c_shh) v_held = KSF * (VREF2 - v_samp) + V_PED + `NOTAC_STD_NORMAL * V_NOISE_HOLD;

  // while B is on VREF2 both paths show the replica level (plus the pedestal)
  always @(posedge c_shb) v_held = V_PED;

  always @* begin
    vrefout = VREF2 + V_SF;
    vout    = vrefout + v_held;
  end

  // comparator: decides at its clock
  always @(posedge c_cmp) comp <= (vout - vrefout + VOS_CMP > 0.0);

endmodule
