`timescale 1ns/1ps

// Timed real-number model of the FLEST macro. A read starts the dummy
// wordline, which fires phase S through the timing chain; the wordline rises
// one window ahead of phase S, so the sense-node split grows at the simulated
// slew for that window. Each amplifier decides on the split plus its own
// sampled offset, and q follows after the gap and the output delay. The model
// bench writes one corner's parameters into a file named by
// +flest_parameters=FILE; without it the typical figures below stand.
module flest_model (
  input  logic       clk,
  input  logic       cen,
  input  logic       wen,
  input  logic [5:0] a,
  input  logic [3:0] d,
  input  logic       tm,
  output logic [3:0] q
);

  // timing (ns)
  real dummy_wordline_ns = 0.846;  // clk to dummy wordline
  real chain_ns          = 0.712;  // dummy wordline to phase S, normal
  real test_chain_ns     = 0.445;  // dummy wordline to phase S, test mode
  real phase_s_ns        = 0.690;  // wordline to phase S, normal
  real test_phase_s_ns   = 0.422;  // wordline to phase S, test mode
  real gap_ns            = 0.357;  // phase S to phase L
  real output_rise_ns    = 0.665;  // phase L to a rising q, through the strobe
  real output_fall_ns    = 0.580;  // phase L to a falling q

  // sense nodes
  real split_delay_ns    = 0.235;  // wordline to the start of the split
  real slew_mv_per_ns    = 515.6;
  real offset_mean_mv    = 0.0;
  real offset_sigma_mv   = 2.81;
  real tdn_ns            = 0.104;  // NMOS regeneration time constant
  real vdsat_mv          = 276.0;

  // input window around the clk rise
  real setup_ns          = 0.25;  // the datasheet's limits
  real hold_ns           = 0.10;

  integer seed           = 1;

  real offset_mv [4];
  logic [3:0] memory [64];

  // equations

  function automatic real window_ns(input logic test);
    return test ? test_phase_s_ns : phase_s_ns;
  endfunction

  function automatic real split_mv(input logic test);
    real grown;
    grown = slew_mv_per_ns * (window_ns(test) - split_delay_ns);
    return grown > 0.0 ? grown : 0.0;
  endfunction

  function automatic real phase_s_time_ns(input logic test);
    return dummy_wordline_ns + (test ? test_chain_ns : chain_ns);
  endfunction

  function automatic real wordline_time_ns(input logic test);
    return phase_s_time_ns(test) - window_ns(test);
  endfunction

  // least input that the NMOS pair brings up to VDSAT within the gap
  function automatic real resolvable_mv();
    return vdsat_mv / 2.0 * $exp(-gap_ns / tdn_ns);
  endfunction

  // Phi(x) by the complementary error function (Abramowitz and Stegun 7.1.26)
  function automatic real phi(input real x);
    real z, t, tail;
    z = (x < 0.0 ? -x : x) / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.3275911 * z);
    tail = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741
           + t * (-1.453152027 + t * 1.061405429)))) * $exp(-z * z);
    return x < 0.0 ? 0.5 * tail : 1.0 - 0.5 * tail;
  endfunction

  // The worse data value reads against the offset's mean, and the latch must
  // also resolve within the gap.
  function automatic real read_margin_sigma(input logic test);
    real mean;
    mean = offset_mean_mv < 0.0 ? -offset_mean_mv : offset_mean_mv;
    return (split_mv(test) - mean - resolvable_mv()) / offset_sigma_mv;
  endfunction

  function automatic real read_yield(input logic test);
    return phi(read_margin_sigma(test));
  endfunction

  // latch input at phase S for a stored bit
  function automatic real latch_input_mv(input int unsigned bit_index, input logic value, input logic test);
    return (value ? split_mv(test) : -split_mv(test)) + offset_mv[bit_index];
  endfunction

  // an input under the resolvable one leaves the latch undecided at phase L
  function automatic logic sensed_bit(input int unsigned bit_index, input logic value, input logic test);
    real input_mv;
    input_mv = latch_input_mv(bit_index, value, test);
    if (value === 1'bx || (input_mv < 0.0 ? -input_mv : input_mv) <= resolvable_mv()) return 1'bx;
    return input_mv > 0.0;
  endfunction

  // parameters
  task automatic load_parameters(input string path);
    integer file, count;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "flest_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) begin
        if (name == "dummy_wordline_ns") dummy_wordline_ns = value;
        else if (name == "chain_ns") chain_ns = value;
        else if (name == "test_chain_ns") test_chain_ns = value;
        else if (name == "phase_s_ns") phase_s_ns = value;
        else if (name == "test_phase_s_ns") test_phase_s_ns = value;
        else if (name == "gap_ns") gap_ns = value;
        else if (name == "output_rise_ns") output_rise_ns = value;
        else if (name == "output_fall_ns") output_fall_ns = value;
        else if (name == "split_delay_ns") split_delay_ns = value;
        else if (name == "slew_mv_per_ns") slew_mv_per_ns = value;
        else if (name == "offset_mean_mv") offset_mean_mv = value;
        else if (name == "offset_sigma_mv") offset_sigma_mv = value;
        else if (name == "tdn_ns") tdn_ns = value;
        else if (name == "vdsat_mv") vdsat_mv = value;
        else if (name == "setup_ns") setup_ns = value;
        else if (name == "hold_ns") hold_ns = value;
        else if (name == "seed") seed = $rtoi(value);
        else $fatal(1, "flest_model: unknown parameter %s in %s", name, path);
      end else if (count > 0) begin
        $fatal(1, "flest_model: unreadable line in %s", path);
      end
    end
    $fclose(file);
  endtask

  // offsets drawn once, one for each amplifier
  task automatic draw_offsets;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      offset_mv[bit_index] = offset_mean_mv
                             + offset_sigma_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endtask

  initial begin
    string path;
    if ($value$plusargs("flest_parameters=%s", path)) load_parameters(path);
    draw_offsets();
  end

  // Input window; d matters to writes alone. Icarus gets $isunknown of a
  // concatenation wrong, so unknown inputs are found by reduction XOR.
  realtime last_control_change = -1.0e9;
  realtime last_data_change = -1.0e9;
  realtime last_rise = -1.0e9;
  logic spoiled = 1'b0;
  logic writing = 1'b0;
  logic reading = 1'b0;

  always @(cen, wen, a, tm) begin
    last_control_change = $realtime;
    if ($realtime - last_rise < hold_ns && (writing || reading)) spoiled = 1'b1;
  end

  always @(d) begin
    last_data_change = $realtime;
    if ($realtime - last_rise < hold_ns && writing) spoiled = 1'b1;
  end

  // access
  logic [5:0] address;
  logic       test;
  logic       wordline = 1'b0;
  logic       phase_s = 1'b0;
  logic       phase_l = 1'b0;
  logic [3:0] sensed;

  always @(posedge clk) begin
    last_rise = $realtime;
    address = a;
    test = tm;
    writing = (cen !== 1'b1) && (wen !== 1'b1);
    reading = (cen !== 1'b1) && (wen !== 1'b0);
    spoiled = ($realtime - last_control_change < setup_ns)
              || (writing && $realtime - last_data_change < setup_ns)
              || (^{cen, wen}) === 1'bx
              || ((writing || reading) && (^{a, tm}) === 1'bx);

    if (writing) begin
      if ((^a) === 1'bx) for (int word = 0; word < 64; word++) memory[word] = 4'bxxxx;
      else memory[a] = spoiled ? 4'bxxxx : d;
    end
    if (reading) read_word();
  end

  // a change inside the hold window spoils the word being written
  always @(posedge spoiled) if (writing && (^address) !== 1'bx) memory[address] = 4'bxxxx;

  task automatic read_word;
    logic [3:0] word;
    logic       mode;
    mode = test;
    #(wordline_time_ns(mode)) wordline = 1'b1;
    #(window_ns(mode)) phase_s = 1'b1;
    wordline = 1'b0;
    #(gap_ns) phase_l = 1'b1;
    word = spoiled ? 4'bxxxx : memory[address];
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      sensed[bit_index] = spoiled ? 1'bx : sensed_bit(bit_index, word[bit_index], mode);
      q[bit_index] <= #(sensed[bit_index] === 1'b1 ? output_rise_ns : output_fall_ns) sensed[bit_index];
    end
    #(output_rise_ns > output_fall_ns ? output_rise_ns : output_fall_ns);
    phase_s = 1'b0;
    phase_l = 1'b0;
  endtask

endmodule
