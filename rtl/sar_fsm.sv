// sar_fsm: 5-bit successive-approximation FSM that sets the bias DAC's code at power-up.
//
// Timing (20 MHz clk): the code changes on a rising edge, the comparator latch decides on
// the following falling edge (strobed while strobe_en = 1), and the FSM takes cmp on the
// next rising edge. cmp = 1 (amplitude above threshold, gain too high) clears the bit under
// trial; the next lower bit is then set as the new trial. After bit 0, done = 1 and holds,
// and strobe_en = 0 stops the latch's clock (no 20 MHz kickback into the RF path).
// The result is the floor code: the highest code whose amplitude the comparator finds not
// above threshold.
//
// Reset: rst_n asserts at once (asynchronously) and is released through a two-flop
// synchroniser. In reset code = 5'b10000, the first trial, so the bias settles on it before
// release. strobe_en rises with the synchroniser's output (edge 2 after release), in time
// for the first decision on the falling edge that follows; bits 4..0 are taken on edges
// 3..7 and done rises on edge 7: at most 50 + 6*50 = 350 ns after release.
//
// force_en = 1: code = force_code (the manual mode). The search pauses (no strobe, no state
// change) while forced, and done keeps its value. After a release the search waits one edge,
// so that the latch decides on the restored code before the next bit is taken.
`timescale 1ns / 1ps

module sar_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       force_en,
    input  logic [4:0] force_code,
    output logic [4:0] code,
    output logic       done,
    output logic       strobe_en
);

  // reset synchroniser: cleared at once, released on the second rising edge
  logic [1:0] sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end
  logic rst_s_n;
  assign rst_s_n = sync[1];

  logic [4:0] sar;    // the code under trial
  logic [4:0] trial;  // one-hot: the bit being decided
  logic       fin;
  logic       held;   // force_en at the last rising edge

  always_ff @(posedge clk or negedge rst_s_n) begin
    if (!rst_s_n) begin
      sar   <= 5'b10000;
      trial <= 5'b10000;
      fin   <= 1'b0;
      held  <= 1'b0;
    end else begin
      held <= force_en;
      // after a force, one edge passes so that the latch decides on the restored code
      if (!fin && !force_en && !held) begin
        // take the decision on the bit under trial, then set the next lower bit
        sar   <= (cmp ? (sar & ~trial) : sar) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) fin <= 1'b1;
      end
    end
  end

  assign code      = force_en ? force_code : sar;
  assign done      = fin;
  assign strobe_en = rst_s_n & ~fin & ~force_en;

endmodule
