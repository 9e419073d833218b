// notac_ctrl: timing generator, conversion/frame sequencer and trim search of the NOTAC channel.
//
// Clock 8 MHz (tick 125 ns), 16 ticks an excitation period. Every output comes straight from a
// flip-flop, so the analog switches see one clean edge a tick at most.
//
// Frame (8000 ticks, 1 kS/s):
//   conversion reset  ticks 0..31   xrst and cfr closed, az closed, cff open, EXP low;
//                                   nsel, cal_req and trim_force registered at tick 2;
//                                   trim bits change at tick 4 only (X tied to VREF1)
//   N periods         from tick 32  per period: az opens 0, cff closes 1, EXP rises 2,
//                                   cff opens 8, az closes 9, EXP falls 10
//   last period (stretched)         shb opens 8, shs 9, shh closes 10, cff opens 11,
//                                   az closes 12, EXP falls 13
//   tracking (period N-1)           shb closes 11, shh opens 12, shs closes 13 (Cs is emptied
//                                   onto VREF2 before T leaves it, so OUT gets no kick)
//   comparison, data ready          trials: c_cmp high post ticks 8 to 16, comp read at 12; frames: drdy at 8
//   idle                            az closed, EXP low, shh closed (hold) until the frame ends
//
// Trim search: after reset and after a cal_req, at the first conversion reset whose registered
// trim_force is 0. While trim_force is registered as 1, normal conversions run with trim_in and
// the search stays pending. The search is six trials at N = 96 with the half step on, each a
// conversion with its own reset, sample and comparison; comp = 1 (held output above the reference
// output: residual charge positive) clears the bit on trial. The code is latched after the sixth
// trial and the channel returns to frames. Trials are not padded to 1 ms.
//
// nsel: 0..4 give N = 24, 48, 96, 192, 384; 5..7 act as 384. The period count ends on >= N.
`timescale 1ns / 1ps

module notac_ctrl (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous assert, synchronised release
    input  logic [2:0] nsel,
    input  logic       cal_req,     // level or pulse; a rising level requests a search
    input  logic       trim_force,
    input  logic [5:0] trim_in,
    input  logic       comp,        // comparator: 1 when VOUT > VREFOUT
    output logic       c_exc,       // 1: EXP at VEXC, EXN at AVSS
    output logic       c_xrst,      // 1: X tied to VREF1
    output logic       c_az,        // 1: OTA in unity gain (S to OUT)
    output logic       c_cff,       // 1: Cf's free plate on OUT
    output logic       c_cfr,       // 1: Cf's free plate on VREF2
    output logic       c_shs,       // 1: Cs plate T on OUT
    output logic       c_shb,       // 1: Cs plate B on VREF2
    output logic       c_shh,       // 1: Cs plate T on VREF2 (hold)
    output logic       c_cmp,       // 1: comparator evaluates
    output logic       c_half,      // 1: half-step trim capacitor on EXN (search only)
    output logic [5:0] trim,
    output logic       drdy,        // held output valid
    output logic       cal_busy     // trim search running
);

  localparam int unsigned FRAME_TICKS = 8000;
  localparam int unsigned RESET_TICKS = 32;
  localparam int unsigned POST_TICKS = 20;  // a trial ends here; a frame idles on
  localparam logic [8:0] N_SEARCH = 9'd96;

  typedef enum logic [1:0] {
    PH_RESET,
    PH_CONV,
    PH_POST,
    PH_IDLE
  } phase_t;

  // ---- reset release and cal_req synchronisers ----
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  wire rst_i = rst_sync[1];  // active-high internal run enable

  logic [2:0] cal_sync;  // two stages and one for the edge
  always_ff @(posedge clk or negedge rst_i)
    if (!rst_i) cal_sync <= 3'b000;
    else cal_sync <= {cal_sync[1:0], cal_req};
  wire cal_rise = cal_sync[1] & ~cal_sync[2];

  // ---- sequencer state ----
  phase_t       phase;
  logic [12:0]  fcnt;       // ticks since the frame (or trial) began
  logic [3:0]   tick;       // tick inside a period
  logic [8:0]   period;     // period index
  logic [4:0]   pcnt;       // post-conversion tick
  logic [8:0]   n_r;        // pulse count of this conversion
  logic         force_r;    // registered trim_force
  logic [5:0]   trim_in_r;  // registered trim_in
  logic         cal_pend;   // a search is requested and not yet started
  logic         search;     // this and following conversions are search trials
  logic [2:0]   trial;      // 0..5
  logic [5:0]   code_try;   // code under trial
  logic [5:0]   code_cal;   // latched result of the last search

  function automatic logic [8:0] n_of(input logic [2:0] s);
    case (s)
      3'd0: n_of = 9'd24;
      3'd1: n_of = 9'd48;
      3'd2: n_of = 9'd96;
      3'd3: n_of = 9'd192;
      default: n_of = 9'd384;
    endcase
  endfunction

  wire last_period = ({1'b0, period} + 10'd1) >= {1'b0, n_r};  // count ends on >= N
  wire penult_period = ({1'b0, period} + 10'd2) == {1'b0, n_r};
  wire frame_end = search ? (phase == PH_POST && pcnt == POST_TICKS[4:0])
                          : (fcnt == FRAME_TICKS[12:0] - 13'd1);

  always_ff @(posedge clk or negedge rst_i) begin
    if (!rst_i) begin
      phase     <= PH_RESET;
      fcnt      <= '0;
      tick      <= '0;
      period    <= '0;
      pcnt      <= '0;
      n_r       <= 9'd24;
      force_r   <= 1'b0;
      trim_in_r <= 6'd32;
      cal_pend  <= 1'b1;  // a search follows every reset
      search    <= 1'b0;
      trial     <= '0;
      code_try  <= 6'd32;
      code_cal  <= 6'd32;
      c_exc     <= 1'b0;
      c_xrst    <= 1'b1;
      c_az      <= 1'b1;
      c_cff     <= 1'b0;
      c_cfr     <= 1'b1;
      c_shs     <= 1'b0;
      c_shb     <= 1'b0;
      c_shh     <= 1'b1;
      c_cmp     <= 1'b0;
      c_half    <= 1'b0;
      trim      <= 6'd32;
      drdy      <= 1'b0;
      cal_busy  <= 1'b0;
    end else begin
      if (cal_rise) cal_pend <= 1'b1;
      fcnt <= frame_end ? 13'd0 : fcnt + 13'd1;

      case (phase)
        // ------------------------------------------------------------ conversion reset
        PH_RESET: begin
          c_az  <= 1'b1;
          c_cff <= 1'b0;
          c_exc <= 1'b0;
          if (fcnt == 13'd0) c_xrst <= 1'b1;
          if (fcnt == 13'd1) c_cfr <= 1'b1;
          if (fcnt == 13'd2) begin
            // inputs are taken here, and only here
            force_r   <= trim_force;
            trim_in_r <= trim_in;
            if (search) begin
              n_r <= N_SEARCH;
            end else if ((cal_pend || cal_rise) && !trim_force) begin
              search   <= 1'b1;
              cal_pend <= 1'b0;
              trial    <= '0;
              code_try <= 6'b100000;
              cal_busy <= 1'b1;
              n_r      <= N_SEARCH;
            end else begin
              n_r <= n_of(nsel);
            end
          end
          if (fcnt == 13'd4) begin
            // X is on VREF1 here: the only place where the trim may move
            if (search) begin
              trim   <= code_try;
              c_half <= 1'b1;
            end else begin
              trim   <= force_r ? trim_in_r : code_cal;
              c_half <= 1'b0;
            end
          end
          if (fcnt == 13'd26) c_xrst <= 1'b0;
          if (fcnt == 13'd28) c_cfr <= 1'b0;
          if (fcnt == RESET_TICKS[12:0] - 13'd1) begin
            phase  <= PH_CONV;
            tick   <= '0;
            period <= '0;
          end
        end

        // ------------------------------------------------------------ N periods
        PH_CONV: begin
          tick <= tick + 4'd1;
          if (tick == 4'd15) period <= period + 9'd1;
          if (!last_period) begin
            case (tick)
              4'd0:  c_az <= 1'b0;
              4'd1:  c_cff <= 1'b1;
              4'd2:  c_exc <= 1'b1;
              4'd8:  c_cff <= 1'b0;
              4'd9:  c_az <= 1'b1;
              4'd10: c_exc <= 1'b0;
              default: ;
            endcase
            if (penult_period) begin
              // tracking starts in the auto-zero half of period N-1, OUT near VREF2
              case (tick)
                4'd11: begin
                  c_shb <= 1'b1;  // B to VREF2 while T is still held on VREF2: Cs empties
                  drdy  <= 1'b0;
                end
                4'd12: c_shh <= 1'b0;
                4'd13: c_shs <= 1'b1;  // T (at VREF2) meets OUT (near VREF2): no kick
                default: ;
              endcase
            end
          end else begin
            // last period: integrate half stretched around the sampling instant
            case (tick)
              4'd0:  c_az <= 1'b0;
              4'd1:  c_cff <= 1'b1;
              4'd2:  c_exc <= 1'b1;
              4'd8:  c_shb <= 1'b0;
              4'd9:  c_shs <= 1'b0;
              4'd10: c_shh <= 1'b1;
              4'd11: c_cff <= 1'b0;
              4'd12: c_az <= 1'b1;
              4'd13: c_exc <= 1'b0;
              default: ;
            endcase
            if (tick == 4'd15) begin
              phase <= PH_POST;
              pcnt  <= '0;
            end
          end
        end

        // ------------------------------------------------------------ comparison, data ready
        PH_POST: begin
          pcnt <= pcnt + 5'd1;
          // The comparator is clocked in search trials only: its clock edges kick VOUT and
          // VREFOUT through the StrongARM's input pair, and a frame's held output is valid from
          // drdy on (design notes, "Logic bench around the model": the comparator in trials only).
          if (pcnt == 5'd8) begin
            if (search) c_cmp <= 1'b1;
            else drdy <= 1'b1;
          end
          if (pcnt == 5'd12 && search) begin
            // residual positive: this bit overshoots, clear it; then try the next one
            code_try <= (comp ? (code_try & ~(6'b100000 >> trial)) : code_try)
                        | ((trial == 3'd5) ? 6'b000000 : (6'b010000 >> trial));
          end
          if (pcnt == 5'd16) c_cmp <= 1'b0;
          if (search && pcnt == POST_TICKS[4:0]) begin
            phase <= PH_RESET;
            if (trial == 3'd5) begin
              search   <= 1'b0;
              cal_busy <= 1'b0;
              code_cal <= code_try;
            end else begin
              trial <= trial + 3'd1;
            end
          end else if (pcnt == POST_TICKS[4:0]) begin
            phase <= PH_IDLE;
          end
        end

        // ------------------------------------------------------------ idle to the frame's end
        default: begin
          c_az  <= 1'b1;
          c_exc <= 1'b0;
          if (frame_end) phase <= PH_RESET;
        end
      endcase
    end
  end

endmodule
