// ---------------------------------------------------------------------------------------
// tb_logic_bench.sv  SAR FSM against the model's gain tables
// ---------------------------------------------------------------------------------------
// Each table (tableN.txt under +tables=DIR) holds a name, the trip in dB and S21 in dB at
// codes 0..31. The comparator says 1 when S21(code) is above the trip, latched on the
// falling edge while strobe_en, as the StrongARM does.
`timescale 1ns / 1ps

module tb_logic_bench;

  // ---- clock, stimulus and the design
  localparam real PERIOD = 50.0;
  localparam real LIMIT  = 500.0;

  logic       clk = 1'b0, rst_n, force_en = 1'b0, q = 1'b0;
  logic [4:0] force_code = 5'd0;
  logic [4:0] code;
  logic       done, strobe_en;
  logic [6:0] dout;

  real   s21[32];
  real   trip;
  string name;
  string step;
  string folder;
  int    count;
  int    expected;
  int    checks   = 0;
  int    failures = 0;
  int    strobes   = 0;
  int    decisions = 0;
  logic [4:0] strobed_code;
  real   phases[3] = '{2.0, 27.0, 48.0};

  sar_fsm dut (.clk(clk), .rst_n(rst_n), .cmp(q), .force_en(force_en), .force_code(force_code),
               .code(code), .done(done), .strobe_en(strobe_en));

  // the d_cosim wrapper beside it, its port order checked on every decision
  sar_cosim wrapper (.din({clk, rst_n, q, force_en, force_code}), .dout(dout));

  always #(PERIOD / 2) clk = ~clk;

  // ---- comparator
  always @(negedge clk)
    if (strobe_en === 1'b1) begin
      strobes++;
      strobed_code = code;
      q <= $isunknown(code) ? 1'bx : (s21[code] > trip);
    end

  // Every step of the search (the code moves or done rises on a rising edge) must follow a
  // strobe on the code that it leaves, or the bit came from an earlier trial's answer.
  always @(posedge clk) begin
    logic [4:0] code_then;
    logic       done_then, forced_then;
    code_then   = code;
    done_then   = done;
    forced_then = force_en;
    #1;
    if (rst_n === 1'b1 && forced_then === 1'b0 && force_en === 1'b0 && done_then !== 1'b1 &&
        (code !== code_then || done === 1'b1)) begin
      decisions++;
      check(strobed_code === code_then, "each step follows a strobe on the code it leaves");
    end
  end

  // ---- monitors
  always @(negedge clk) begin
    check((done !== 1'b1 && force_en !== 1'b1) || strobe_en === 1'b0,
          "strobe_en low after done and under force");
    check(dout === {code, done, strobe_en}, "sar_cosim carries the same outputs");
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s, %s: %s (expected %0d, code %b, done %b, strobe_en %b, %0d decisions, t %0t)",
               name, step, what, expected, code, done, strobe_en, decisions, $time);
    end
  endtask

  // ---- tables
  task automatic load(input int index);
    int    handle, got;
    string path;
    path   = $sformatf("%s/table%0d.txt", folder, index);
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "ERROR: can't open %s", path);
    got = $fscanf(handle, "%s\n", name);
    got += $fscanf(handle, "%f\n", trip);
    for (int c = 0; c < 32; c++) got += $fscanf(handle, "%f\n", s21[c]);
    $fclose(handle);
    if (got != 34) $fatal(1, "ERROR: %s holds %0d of 34 values", path, got);

    // floor code: the highest code whose S21 is not above the trip
    expected = 0;
    for (int c = 0; c < 32; c++) if (s21[c] <= trip) expected = c;
  endtask

  // ---- steps
  task automatic at_phase(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic enter_reset();
    rst_n = 1'b0;
    #1;
    check(code === 5'b10000 && done === 1'b0 && strobe_en === 1'b0, "reset state at once");
    repeat (3) @(posedge clk);
  endtask

  // release at a phase after a rising edge; done within the limit on the floor code
  task automatic search(input real phase, output int landed);
    realtime released;
    step = $sformatf("release %0.0f ns after a rising edge", phase);
    at_phase(phase);
    check(code === 5'b10000 && done === 1'b0 && strobe_en === 1'b0, "reset state held");
    strobes   = 0;
    decisions = 0;
    rst_n     = 1'b1;
    released  = $realtime;
    finish_search(released, landed);
    check(strobes == 5, "one strobe a bit");
  endtask

  task automatic finish_search(input realtime released, output int landed);
    fork
      wait (done === 1'b1);
      #(LIMIT + 2 * PERIOD);
    join_any
    disable fork;
    check(done === 1'b1 && $realtime - released <= LIMIT, "done within 500 ns of release");
    #2;
    landed = code;
    check(code === 5'(expected), "final code is the floor code");
    check(decisions == 5, "five decisions");
    repeat (4) @(posedge clk);
    #10;
    check(code === 5'(expected) && done === 1'b1 && strobe_en === 1'b0, "result holds after done");
  endtask

  // force after done: the code follows at once, done holds, release restores the result
  task automatic force_after_done(input logic [4:0] value);
    step = $sformatf("force %b after done", value);
    at_phase(10.0);
    force_code = value;
    force_en   = 1'b1;
    #1;
    check(code === value && done === 1'b1 && strobe_en === 1'b0, "force after done");
    repeat (2) @(posedge clk);
    #10;
    force_code = ~value;
    #1;
    check(code === ~value, "forced code follows force_code");
    #5;
    force_en = 1'b0;
    #1;
    check(code === 5'(expected) && done === 1'b1 && strobe_en === 1'b0,
          "release of force restores the result");
  endtask

  // force in the middle of a search: the search pauses, then resumes and lands right
  task automatic force_mid_search(input int taken, input real hold_phase, input real release_phase);
    logic [4:0] trial;
    realtime    released, forced;
    int         landed;
    step = $sformatf("force after %0d decisions, from %0.0f ns to %0.0f ns after a rising edge",
                     taken, hold_phase, release_phase);
    enter_reset();
    at_phase(3.0);
    strobes   = 0;
    decisions = 0;
    rst_n     = 1'b1;
    released  = $realtime;
    wait (strobe_en === 1'b1);
    repeat (taken) @(posedge clk);
    #(hold_phase);
    forced     = $realtime;
    trial      = code;
    force_code = ~trial;
    force_en   = 1'b1;
    #1;
    check(code === ~trial && strobe_en === 1'b0 && done === 1'b0, "force pauses the search");
    repeat (6) begin
      @(posedge clk);
      #1;
      check(code === ~trial && done === 1'b0 && strobe_en === 1'b0, "search stays paused");
    end
    at_phase(release_phase);
    force_en = 1'b0;
    #1;
    check(code === trial, "release restores the code under trial");

    // the time under force does not count against the limit
    finish_search(released + ($realtime - 1 - forced), landed);
  endtask

  // reset in the middle of a search: back to 10000 at once, then a new search lands right
  task automatic reset_mid_search(input real pulse);
    int landed;
    step = $sformatf("reset of %0.0f ns mid-search", pulse);
    enter_reset();
    at_phase(3.0);
    rst_n = 1'b1;
    wait (strobe_en === 1'b1);
    repeat (2) @(posedge clk);
    #20;
    rst_n = 1'b0;
    #1;
    check(code === 5'b10000 && done === 1'b0 && strobe_en === 1'b0, "reset mid-search at once");
    #(pulse - 1);
    strobes   = 0;
    decisions = 0;
    rst_n     = 1'b1;
    finish_search($realtime, landed);
  endtask

  // ---- run every table
  initial begin
    int landed;
    rst_n = 1'b0;
    if (!$value$plusargs("tables=%s", folder) || !$value$plusargs("count=%d", count))
      $fatal(1, "ERROR: +tables=DIR and +count=N are needed");
    for (int index = 0; index < count; index++) begin
      load(index);
      foreach (phases[k]) begin
        enter_reset();
        search(phases[k], landed);
        if (k == 0) $display("table %s expected %0d landed %0d", name, expected, landed);
      end
      force_after_done(5'b00000);
      force_after_done(5'b11111);
      force_after_done(~5'(expected));
      for (int taken = 0; taken < 5; taken++) begin
        force_mid_search(taken, 10.0, 10.0);
        force_mid_search(taken, 35.0, 35.0);
        force_mid_search(taken, 35.0, 10.0);
        force_mid_search(taken, 10.0, 35.0);
      end
      reset_mid_search(5.0);
      reset_mid_search(80.0);
    end
    $display("tables = %0d", count);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
