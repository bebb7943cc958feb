// ---------------------------------------------------------------------------------------
// tb_sar_reset.sv  no unknown output while reset is asserted
// ---------------------------------------------------------------------------------------
// Three copies of the FSM, with cmp and force_code left unknown: one on a running clock,
// one with the clock stopped low and one stopped high. rst_n is driven low at time 0.
`timescale 1ns / 1ps

module tb_sar_reset;

  localparam real PERIOD = 50.0;

  // ---- stimulus
  logic       clk_run = 1'b0, clk_low = 1'b0, clk_high = 1'b1;
  logic       running = 1'b1;
  logic       rst_n;
  logic       cmp = 1'bx;
  logic [4:0] force_code = 5'bx;
  logic [6:0] out_run, out_low, out_high;
  int         checks   = 0;
  int         unknowns = 0;

  always #(PERIOD / 2) if (running) clk_run = ~clk_run;

  // ---- designs
  sar_fsm run (.clk(clk_run), .rst_n(rst_n), .cmp(cmp), .force_en(1'b0), .force_code(force_code),
               .code(out_run[6:2]), .done(out_run[1]), .strobe_en(out_run[0]));
  sar_fsm low (.clk(clk_low), .rst_n(rst_n), .cmp(cmp), .force_en(1'b0), .force_code(force_code),
               .code(out_low[6:2]), .done(out_low[1]), .strobe_en(out_low[0]));
  sar_fsm high (.clk(clk_high), .rst_n(rst_n), .cmp(cmp), .force_en(1'b0), .force_code(force_code),
                .code(out_high[6:2]), .done(out_high[1]), .strobe_en(out_high[0]));

  // ---- sampling
  task automatic count(input logic [6:0] out, input string copy, input string when);
    int bits = 0;
    checks++;
    foreach (out[i]) if ($isunknown(out[i])) bits++;
    if (bits > 0) begin
      unknowns += bits;
      $display("UNKNOWN: %s, clock %s: code %b done %b strobe_en %b at %0t", when, copy, out[6:2],
               out[1], out[0], $time);
    end
  endtask

  // right after the assertion, then every 10 ns across clock edges
  task automatic hold(input string when, input bit with_stopped);
    #1;
    repeat (20) begin
      count(out_run, "running", when);
      if (with_stopped) begin
        count(out_low, "stopped low", when);
        count(out_high, "stopped high", when);
      end
      #10;
    end
  endtask

  initial begin
    // from time 0 with rst_n low
    rst_n = 1'b0;
    hold("from time 0", 1'b1);

    // released with cmp unknown: the running copy fills with unknowns, then rst_n asserts
    rst_n = 1'b1;
    #(6 * PERIOD + 7);
    rst_n = 1'b0;
    hold("asserted after unknown decisions", 1'b1);

    // asserted in the middle of a known search, clock running
    cmp = 1'b1;
    rst_n = 1'b1;
    #(4 * PERIOD + 12);
    rst_n = 1'b0;
    cmp = 1'bx;
    hold("asserted mid-search", 1'b0);

    // asserted mid-search after the clock stopped low, then high
    cmp = 1'b0;
    rst_n = 1'b1;
    #(4 * PERIOD + 12);
    wait (clk_run === 1'b0);
    running = 1'b0;
    cmp = 1'bx;
    #7;
    rst_n = 1'b0;
    hold("asserted with the clock stopped low", 1'b0);
    running = 1'b1;
    rst_n = 1'b1;
    #(4 * PERIOD + 12);
    wait (clk_run === 1'b1);
    running = 1'b0;
    #7;
    rst_n = 1'b0;
    hold("asserted with the clock stopped high", 1'b0);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
