// Controller and macro model, wired as on the chip

  // The controller's outputs reach the macro 1 ns after the clk rise, which
  // stands for the flops' clock-to-output delay. With no delay at all every
  // change would fall inside the model's hold window.
  localparam real LAUNCH_NS = 1.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       test_mode = 1'b0;
  logic       busy, done, fail;
  logic       cen, wen, tm;
  logic [5:0] a;
  logic [3:0] d;
  logic [3:0] q;

  logic       macro_cen, macro_wen, macro_tm;
  logic [5:0] macro_a;
  logic [3:0] macro_d;

  march_bist bist (.*);

  assign #(LAUNCH_NS) {macro_cen, macro_wen, macro_tm, macro_a, macro_d} = {cen, wen, tm, a, d};

  flest_model macro (
    .clk(clk), .cen(macro_cen), .wen(macro_wen), .a(macro_a), .d(macro_d),
    .tm(macro_tm), .q(q)
  );
