`timescale 1ns/1ps

// March C- controller around the macro model, one run in each mode
module march_tb;

  localparam real PERIOD_NS = 20.0;
  localparam int  WORDS = 64;
  localparam int  ELEMENTS = 6;
  localparam int  ACCESSES = 2 * 10 * WORDS;
  localparam int  RUN_CYCLES_MAX = ACCESSES + 100;

  `include "harness.svh"

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Reference March C-
  function automatic string element_name(input int element);
    case (element)
      0:       return "either(w0)";
      1:       return "up(r0,w1)";
      2:       return "up(r1,w0)";
      3:       return "down(r0,w1)";
      4:       return "down(r1,w0)";
      default: return "either(r0)";
    endcase
  endfunction

  function automatic string background_name(input int background);
    return background ? "checkerboard" : "solid";
  endfunction

  // Both backgrounds put four equal bits in a word, and the checkerboard
  // puts (row + select) mod 2 in every cell of word a.
  function automatic logic [3:0] background_word(input int background, input int address);
    int row, select;
    row = address / 4;
    select = address % 4;
    return background ? {4{1'((row + select) % 2)}} : 4'b0000;
  endfunction

  logic       reference_write [ACCESSES];
  logic [5:0] reference_address [ACCESSES];
  logic [3:0] reference_data [ACCESSES];
  int         reference_element [ACCESSES];
  int         reference_background [ACCESSES];

  // The either elements are expected in ascending order.
  task automatic build_reference;
    int count;
    count = 0;
    for (int background = 0; background < 2; background++)
      for (int element = 0; element < ELEMENTS; element++) begin
        string name;
        logic descending;
        int opening;
        name = element_name(element);
        descending = (name.substr(0, 3) == "down");
        opening = 0;
        while (name[opening] != "(") opening++;
        for (int step = 0; step < WORDS; step++) begin
          int address;
          address = descending ? WORDS - 1 - step : step;
          for (int position = opening + 1; position < name.len() - 1; position++)
            if (name[position] == "r" || name[position] == "w") begin
              reference_write[count] = (name[position] == "w");
              reference_address[count] = address;
              reference_data[count] = background_word(background, address)
                                      ^ {4{name[position + 1] == "1"}};
              reference_element[count] = element;
              reference_background[count] = background;
              count++;
            end
        end
      end
    if (count != ACCESSES) $fatal(1, "reference holds %0d accesses", count);
  endtask

  // Checks
  int  check_failures = 0;
  bit  good_model;
  bit  running = 1'b0;
  int  mode;
  int  access_count;
  int  read_errors;
  int  unknown_reads;
  logic expected_fail;
  logic fail_at_done;
  real first_fail_ns;
  int  first_fail_access;
  int  first_error_access;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      check_failures++;
      if (check_failures <= 20) $display("check: %0s, at %0.1f ns", message, $realtime);
    end
  endtask

  function automatic string access_name(input int index);
    if (index < 0) return "none";
    return $sformatf("element %0d %0s, %0s background, address %0d, %0s",
                     reference_element[index], element_name(reference_element[index]),
                     background_name(reference_background[index]),
                     reference_address[index], reference_write[index] ? "write" : "read");
  endfunction

  // Accesses as the macro takes them, one a clock, and q one rise after each read
  int sampled_access = -1;
  int previous_access = -1;

  always @(posedge clk) begin
    int current;
    current = -1;

    if (running) begin
      // fail before this rise comes from the read taken two rises ago
      if (fail !== 1'b0 && first_fail_access < 0) first_fail_access = previous_access;
      if (good_model) check(fail === 1'b0, "fail is not 0 on the good model");
      check(fail === expected_fail,
            $sformatf("fail is %b where the reads so far give %b", fail, expected_fail));

      // We fold each read into the expected fail as the controller must, so
      // that a bit read wrong gives 1 and an unknown bit with none wrong gives x.
      if (sampled_access >= 0 && !reference_write[sampled_access]) begin
        expected_fail = expected_fail | (|(q ^ reference_data[sampled_access]));
        if ((^q) === 1'bx) unknown_reads++;
        if (q !== reference_data[sampled_access]) begin
          if (read_errors == 0) first_error_access = sampled_access;
          read_errors++;
        end
      end

      check(macro_cen === 1'b0 || macro_cen === 1'b1, "cen is unknown");
      if (macro_cen === 1'b0) begin
        if (access_count >= ACCESSES)
          check(1'b0, "an access beyond the last one");
        else begin
          current = access_count;
          check(macro_wen === !reference_write[current],
                $sformatf("wen is %b at %0s", macro_wen, access_name(current)));
          check(macro_a === reference_address[current],
                $sformatf("a is %0d at %0s", macro_a, access_name(current)));
          if (reference_write[current])
            check(macro_d === reference_data[current],
                  $sformatf("d is %b at %0s", macro_d, access_name(current)));
          check(macro_tm === 1'(mode), $sformatf("tm is %b at %0s", macro_tm, access_name(current)));
        end
        access_count++;
      end else if (access_count > 0 && access_count < ACCESSES)
        check(1'b0, $sformatf("an idle cycle after %0s", access_name(access_count - 1)));
    end

    previous_access = sampled_access;
    sampled_access = current;
  end

  always @(posedge fail) if (running && first_fail_ns < 0.0) first_fail_ns = $realtime;

  // One run, begun by a one-cycle start pulse in normal mode and by a start
  // level in test mode, which must begin exactly one run.
  task automatic run(input int run_mode);
    int cycles;
    mode = run_mode;
    access_count = 0;
    read_errors = 0;
    unknown_reads = 0;
    expected_fail = 1'b0;
    first_fail_ns = -1.0;
    first_fail_access = -1;
    first_error_access = -1;

    @(negedge clk);
    test_mode = 1'(run_mode);
    start = 1'b1;
    @(negedge clk);
    running = 1'b1;
    if (run_mode == 0) start = 1'b0;
    check(busy === 1'b1, "busy does not rise after start");
    check(done === 1'b0, "done is not cleared by start");
    check(fail === 1'b0, "fail is not cleared by start");

    cycles = 0;
    while (done !== 1'b1 && cycles < RUN_CYCLES_MAX) begin
      @(negedge clk);
      cycles++;
    end
    check(done === 1'b1, "done does not rise");
    check(busy === 1'b0, "busy stays high after done");
    check(access_count == ACCESSES,
          $sformatf("%0d accesses where March C- has %0d", access_count, ACCESSES));
    fail_at_done = fail;

    // idle, with start still high in test mode
    repeat (8) begin
      @(negedge clk);
      check(busy === 1'b0 && cen === 1'b1, "a second run begins");
      check(done === 1'b1, "done does not hold");
      check(fail === fail_at_done, $sformatf("fail goes from %b to %b after done", fail_at_done, fail));
    end
    running = 1'b0;
    start = 1'b0;

    // We judge fail at done only after the idle cycles, since a done that
    // rises early comes before the bench has seen the last read.
    check(fail_at_done === expected_fail,
          $sformatf("fail is %b when done rises, where %0d wrong reads (%0d unknown) give %b",
                    fail_at_done, read_errors, unknown_reads, expected_fail));

    $display("run %0s: fail %b, done after %0d cycles, %0d accesses, %0d wrong reads, %0d of them unknown",
             run_mode ? "test" : "normal", fail_at_done, cycles + 1, access_count, read_errors,
             unknown_reads);
    if (first_error_access >= 0)
      $display("  first wrong read on %0s", access_name(first_error_access));
    if (first_fail_ns >= 0.0)
      $display("result %0s fail=%b, rose at %0.1f ns on %0s", run_mode ? "test" : "normal",
               fail_at_done, first_fail_ns, access_name(first_fail_access));
    else
      $display("result %0s fail=%b", run_mode ? "test" : "normal", fail_at_done);
  endtask

  initial begin
    good_model = !$test$plusargs("fault");
    build_reference();

    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check(busy === 1'b0 && done === 1'b0 && fail === 1'b0, "status after reset");

    run(0);
    run(1);

    $display("check_failures = %0d", check_failures);
    $finish;
  end

endmodule
