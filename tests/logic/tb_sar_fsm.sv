// Self-check of sar_fsm in Icarus: for every threshold code T (comparator stub cmp = code > T,
// latched on falling edges while strobe_en) the SAR must land on T (the floor code), with done
// within 500 ns of reset release at 20 MHz, at two release phases; outputs never X after
// reset; code = 10000 and strobe_en = 0 in reset; force_en sets the code and keeps done.
// Prints "PASS" or "FAIL: ..." and exits with $fatal on a failure.
`timescale 1ns / 1ps

module tb_sar_fsm;
  logic clk = 0, q = 0, force_en = 0;
  logic rst_n;  // x until the bench drives it low at time 0, as a supply-up would
  logic [4:0] force_code = 5'd0;
  logic [4:0] code;
  logic done, strobe_en;
  int threshold;
  int errors = 0;

  sar_fsm dut (.clk(clk), .rst_n(rst_n), .cmp(q), .force_en(force_en), .force_code(force_code),
               .code(code), .done(done), .strobe_en(strobe_en));

  always #25 clk = ~clk;  // 20 MHz

  // comparator latch stub: decides on the falling edge while strobed, holds otherwise
  always @(negedge clk) if (strobe_en) q <= (code > threshold);

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("FAIL: %s (T=%0d code=%0d done=%b strobe_en=%b t=%0t)", what, threshold, code, done,
               strobe_en, $time);
    end
  endtask

  task automatic run_one(input int t, input realtime phase);
    realtime t_rel, t_done;
    threshold = t;
    rst_n = 0;
    #(100 + phase);
    check(code === 5'b10000 && strobe_en === 1'b0 && done === 1'b0, "reset state");
    rst_n = 1;
    t_rel = $realtime;
    fork
      begin wait (done === 1'b1); t_done = $realtime; end
      begin #600; end
    join_any
    disable fork;
    check(done === 1'b1, "done rose");
    check(t_done - t_rel <= 500.0, "done within 500 ns");
    check(code == 5'(t), "landed on the floor code");
    #200;
    check(code == 5'(t) && done === 1'b1 && strobe_en === 1'b0, "holds after done");
    check((^{code, done, strobe_en}) !== 1'bx, "no X after reset");  // XOR-reduce: x if any bit is x or z
  endtask

  initial begin
    rst_n = 0;
    #1;
    check(code === 5'b10000 && strobe_en === 1'b0, "asserted at once from time 0");
    for (int t = 0; t < 32; t++) begin
      run_one(t, 3.0);   // release just after a rising edge
      run_one(t, 27.0);  // release just after a falling edge
    end
    // manual mode: force sets the code, done keeps its value
    force_code = 5'd21; force_en = 1; #1;
    check(code == 5'd21 && done === 1'b1, "force after done");
    force_en = 0; #1;
    check(code == 5'(threshold), "release of force restores the result");
    // asynchronous assertion mid-search
    rst_n = 0; #60; rst_n = 1; #80; rst_n = 0; #1;
    check(code === 5'b10000 && strobe_en === 1'b0 && done === 1'b0, "async reset mid-search");
    if (errors == 0) $display("PASS");
    else $fatal(1, "FAIL: %0d errors", errors);
    $finish;
  end
endmodule
