// davit_logic: the /8 divider and the 7-bit bang-bang accumulator of the davit-delay DLL.
//
// clk is the delayed reference (160 MHz, from the delay line's own clock driver), so the
// decision flop and the accumulator share one clock domain.
//
// The law (architecture, "The loop law and its signs"):
//   * div counts clk rising edges: period p of a block is the time while div == p (0..7).
//   * late_q samples `late` on every FALLING edge of clk, half a period after the arbiter
//     has decided on the rising edge.
//   * At each rollover (the rising edge that ends period 7):
//         acc <= sat(acc + 1 - 2*late_q)
//     late_q is the decision of period 7, made at the present code. No register lies between
//     late_q and the adder (zero update latency: a two-code limit cycle, sigma 0.50 LSB).
//     late = 1 (reference came after sense) lowers the code; late = 0 raises it. The sum
//     saturates at 0 and 127 and never wraps.
//   * Case A, saturation stick: an update that pushes against a rail (acc == 0 with
//     late_q = 1, or acc == 127 with late_q = 0) counts in push_cnt; the eighth such update
//     in a row loads 64 instead of holding the rail. Any other update clears the count;
//     preset and override clear it too.
//   * Case B, upd: a registered output that rises on the 4th rising edge after each code
//     update and falls on the 6th: high during periods 4 and 5 of each block that follows an
//     update (also when the update held a rail). The code changes only on rollover edges,
//     so it is stable for 4 periods before and 4 after upd's rising edge (at least 3 with any
//     clock-to-output skew). upd stays low after preset and during override until the first
//     update has been made.
//   * preset_n low (asynchronous, no clock needed): acc = 64, divider, push count, upd
//     state and decision flop cleared, and ovr_l = 64 (the preset dominates: an override
//     released while preset_n is still low leaves 64).
//   * ovr_en high: code = ovr_code at once (a mux, no clock needed). The override's code is
//     also taken without a clock edge: ovr_l follows ovr_code while ovr_en is high and holds
//     it after the release, and `take` (set at once by ovr_en or preset_n low) says that the
//     next rising edge of clk loads ovr_l. Until that edge the code is ovr_l; at it (and at
//     every edge under the override) acc loads ovr_l, the divider restarts at period 1 and
//     the push count and upd state clear. So the first update after a release comes on the 8th rising
//     edge after it and starts from ovr_code, also when no clock edge came during the
//     override: at power-up the clock comes through
//     the line and may start long after vdd, and clk has no pin, so a user cannot count
//     periods under the override (upd is low there).
//     ovr_code must be steady while ovr_en falls (the latch closes on that edge).
//   * With no clock nothing changes: the code holds.
//
// Synthesisable on the kit's cells (rtl/synth.ys, flow/): flops with an asynchronous reset,
// and D latches with a reset for ovr_l. No initial blocks: every state bit is set by preset_n.
`timescale 1ns/1ps

module davit_logic (
    input  logic       clk,
    input  logic       preset_n,
    input  logic       ovr_en,
    input  logic [6:0] ovr_code,
    input  logic       late,
    output logic [6:0] code,
    output logic       upd
);

  localparam logic [6:0] CODE_PRESET = 7'd64;
  localparam logic [6:0] CODE_MAX    = 7'd127;

  logic [2:0] div;       // period index within the block
  logic       late_q;    // decision flop (falling edge)
  logic [6:0] acc;       // the accumulator: the code when not overridden
  logic [2:0] push_cnt;  // successive updates pushing against a rail, before this one
  logic       updated;   // an update has been made since preset or override
  logic       upd_q;
  logic [6:0] ovr_l;     // the code the next edge loads while take: ovr_code, latched, or 64
  logic       edge_seen; // a rising edge of clk has come since ovr_en or preset was released
  logic       take;      // the next rising edge loads ovr_l

  // The override taken without a clock edge. ovr_l is a latch, 64 while preset_n is low (the
  // preset dominates), transparent to ovr_code while ovr_en is high, holding after; edge_seen
  // clears while either is asserted and sets at the first rising edge after both have gone.
  // No latch has a constant input: a latch with a constant D and a reset is merged by
  // synthesis into one whose D is the reset pin, which races the closing enable.
  always_latch
    if (!preset_n)   ovr_l = CODE_PRESET;
    else if (ovr_en) ovr_l = ovr_code;

  logic edge_clr;
  assign edge_clr = ovr_en | !preset_n;
  always_ff @(posedge clk or posedge edge_clr)
    if (edge_clr) edge_seen <= 1'b0;
    else          edge_seen <= 1'b1;

  assign take = !edge_seen;

  // Decision flop: falling edge, half a period after the arbiter's rising-edge decision.
  always_ff @(negedge clk or negedge preset_n)
    if (!preset_n) late_q <= 1'b0;
    else           late_q <= late;

  // The update, combinational from late_q (zero latency).
  logic       rollover, push;
  logic [6:0] stepped;
  assign rollover = (div == 3'd7);
  assign push     = late_q ? (acc == 7'd0) : (acc == CODE_MAX);
  assign stepped  = late_q ? acc - 7'd1 : acc + 7'd1;

  always_ff @(posedge clk or negedge preset_n)
    if (!preset_n) begin
      acc      <= CODE_PRESET;
      div      <= 3'd0;
      push_cnt <= 3'd0;
      updated  <= 1'b0;
      upd_q    <= 1'b0;
    end else if (take) begin
      // under the override, or the first edge after it: a new block from ovr_l, with this
      // edge as its first (the divider at 1, as after the first edge that follows a preset)
      acc      <= ovr_l;
      div      <= 3'd1;
      push_cnt <= 3'd0;
      updated  <= 1'b0;
      upd_q    <= 1'b0;
    end else begin
      div   <= div + 3'd1;
      // high after the rising edges that start periods 4 and 5
      upd_q <= updated && (div == 3'd3 || div == 3'd4);
      if (rollover) begin
        updated <= 1'b1;
        if (!push) begin
          acc      <= stepped;
          push_cnt <= 3'd0;
        end else if (push_cnt == 3'd7) begin
          acc      <= CODE_PRESET;   // eighth push in a row: leave the rail
          push_cnt <= 3'd0;
        end else begin
          push_cnt <= push_cnt + 3'd1;  // hold the rail
        end
      end
    end

  assign code = ovr_en ? ovr_code : (take ? ovr_l : acc);
  assign upd  = upd_q;

endmodule
