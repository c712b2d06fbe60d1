`timescale 1ns/1ps

// Controller outputs through reset, whole runs and a reset in mid-run
module reset_tb;

  localparam real PERIOD_NS = 20.0;
  localparam int  RUN_CYCLES_MAX = 1400;

  `include "harness.svh"

  logic clock_running = 1'b0;

  always #(PERIOD_NS / 2.0) if (clock_running) clk = ~clk;

  // Samples at both clock edges
  int samples = 0;
  int unknown_outputs = 0;
  int unknown_inputs = 0;
  int check_failures = 0;
  bit read_taken = 1'b0;

  // q powers up unknown, like the output latch, so we judge it only from the
  // first sample after the macro has taken a read.
  always @(clk) begin
    logic [20:0] outputs;
    logic [2:0]  inputs;
    outputs = {busy, done, fail, cen, wen, tm, a, d};
    inputs = {rst_n, start, test_mode};
    samples++;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_outputs++;
    // We use a reduction XOR, since Icarus 13 finds any concatenation unknown in $isunknown.
    if ((^inputs) === 1'bx || (read_taken && (^q) === 1'bx)) unknown_inputs++;
    if (clk && macro_cen === 1'b0 && macro_wen === 1'b1) read_taken = 1'b1;
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      check_failures++;
      $display("check: %0s, at %0.1f ns", message, $realtime);
    end
  endtask

  task automatic check_reset_values(input string when);
    check({busy, done, fail} === 3'b000, $sformatf("busy, done, fail %b %0s", {busy, done, fail}, when));
    check({cen, wen, tm} === 3'b110, $sformatf("cen, wen, tm %b %0s", {cen, wen, tm}, when));
    check({a, d} === 10'd0, $sformatf("a, d %b %0s", {a, d}, when));
  endtask

  task automatic begin_run(input logic run_mode);
    @(negedge clk);
    test_mode = run_mode;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic finish_run(input string name);
    int cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < RUN_CYCLES_MAX) begin
      @(negedge clk);
      cycles++;
    end
    check(done === 1'b1, $sformatf("done does not rise in the %0s run", name));
    check(fail === 1'b0, $sformatf("fail in the %0s run", name));
    repeat (4) @(negedge clk);
  endtask

  // We pulse the reset before the clock starts, so that a flop comes out of
  // it known only by its own reset; a running clock would flush a flop that
  // has none with known values.
  initial begin
    #1 rst_n = 1'b0;
    #1 check_reset_values("in reset");
    #5 rst_n = 1'b1;
    #1 check_reset_values("after a reset with the clock stopped");
    clock_running = 1'b1;
    repeat (3) @(negedge clk);
    check_reset_values("3 idle cycles after the reset");

    begin_run(1'b0);
    finish_run("normal");

    // reset between edges in a test-mode run
    begin_run(1'b1);
    repeat (300) @(negedge clk);
    #5 rst_n = 1'b0;
    #1 check_reset_values("1 ns after a reset in mid-run");
    repeat (3) @(negedge clk);
    check_reset_values("3 cycles after a reset in mid-run");
    rst_n = 1'b1;

    begin_run(1'b1);
    finish_run("test");

    $display("%0d clock edges sampled, 21 output bits at each", samples);
    $display("check_failures = %0d", check_failures);
    $display("unknown_inputs = %0d", unknown_inputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
