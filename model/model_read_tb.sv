`timescale 1ns/1ps

// Replays the transistor deck's reads on the model and prints each q edge.
module model_read_tb;
  localparam real PERIOD_NS = 20.0;
  localparam real FIRST_RISE_NS = 20.0;
  localparam real SETUP_NS = 5.0;

  logic clk = 1'b0, cen = 1'b1, wen = 1'b1, tm = 1'b0;
  logic [5:0] a = '0;
  logic [3:0] d = '0;
  logic [3:0] q;

  flest_model dut (.*);

  integer reads_file, count, cycles;
  integer address [16];
  integer test [16];
  string reads_path, memory_path;

  initial begin
    if (!$value$plusargs("reads=%s", reads_path)) $fatal(1, "model_read_tb: no +reads=FILE");
    if (!$value$plusargs("memory=%s", memory_path)) $fatal(1, "model_read_tb: no +memory=FILE");
    reads_file = $fopen(reads_path, "r");
    if (reads_file == 0) $fatal(1, "model_read_tb: cannot open %s", reads_path);
    cycles = 0;
    while (!$feof(reads_file) && cycles < 16) begin
      count = $fscanf(reads_file, "%d %d\n", address[cycles], test[cycles]);
      if (count == 2) cycles++;
      else if (count > 0) $fatal(1, "model_read_tb: unreadable line in %s", reads_path);
    end
    $fclose(reads_file);
    if (cycles == 0) $fatal(1, "model_read_tb: no reads in %s", reads_path);
    #0 $readmemb(memory_path, dut.memory);
  end

  // inputs move SETUP_NS before each rise
  initial begin
    #1;
    for (int index = 0; index < cycles; index++) begin
      #(FIRST_RISE_NS + index * PERIOD_NS - SETUP_NS - $realtime);
      cen = 1'b0;
      wen = 1'b1;
      a = address[index];
      tm = test[index];
    end
  end

  // clock
  initial begin
    #(FIRST_RISE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  realtime rise;
  integer cycle = -1;
  always @(posedge clk) begin
    rise = $realtime;
    cycle++;
    if (cycle == cycles) $finish;
  end

  always @(q) if (cycle >= 0) $display("edge %0d %.4f %b", cycle, $realtime - rise, q);
endmodule
