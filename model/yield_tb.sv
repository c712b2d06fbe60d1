`timescale 1ns/1ps

// Prints the model's split and read yield for one set of parameters.
module yield_tb;
  logic clk = 1'b0, cen = 1'b1, wen = 1'b1, tm = 1'b0;
  logic [5:0] a = '0;
  logic [3:0] d = '0;
  logic [3:0] q;

  flest_model dut (.*);

  initial begin
    #1;
    for (int test = 0; test < 2; test++) begin
      $display("%s split_mv %.4f", test ? "test" : "normal", dut.split_mv(test));
      $display("%s margin_sigma %.4f", test ? "test" : "normal", dut.read_margin_sigma(test));
      $display("%s read_yield %.12f", test ? "test" : "normal", dut.read_yield(test));
    end
    $finish;
  end
endmodule
