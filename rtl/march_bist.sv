`timescale 1ns/1ps

// March C- self-test of the FLEST macro. A rising start while idle runs
// March C- over the 64 words on a solid and then on a checkerboard
// background, one access a clock, with tm at test_mode for the whole run.
// Each read is compared with its expected word two rises after it was
// launched, when the macro's q is steady, and done rises with the last compare.

module march_bist (
  input  logic       clk, rst_n,
  input  logic       start,
  input  logic       test_mode,
  output logic       busy, done, fail,
  output logic       cen, wen, tm,
  output logic [5:0] a,
  output logic [3:0] d,
  input  logic [3:0] q
);

  typedef enum logic [1:0] {IDLE, RUN, DRAIN, LAST} state_t;

  state_t     state;
  logic       start_previous;
  logic       background;
  logic [2:0] element;
  logic [5:0] address;
  logic       writing;

  logic       check_launched, check_sampled;
  logic [3:0] expect_launched, expect_sampled;

  // Element table: has_read, has_write, read value, write value, down
  function automatic logic [4:0] march_element(input logic [2:0] index);
    case (index)
      3'd0:    march_element = 5'b01000;
      3'd1:    march_element = 5'b11010;
      3'd2:    march_element = 5'b11100;
      3'd3:    march_element = 5'b11011;
      3'd4:    march_element = 5'b11101;
      default: march_element = 5'b10000;
    endcase
  endfunction

  logic has_read, has_write, read_value, write_value, down;
  assign {has_read, has_write, read_value, write_value, down} = march_element(element);

  // Data of the current access
  logic       inverse;
  logic [3:0] word;

  assign inverse = background & (address[2] ^ address[0]);
  assign word    = {4{inverse ^ (writing ? write_value : read_value)}};

  // Next access
  logic       last_element, last_address, last_access;
  logic [2:0] next_element;
  logic [4:0] next_table;

  assign last_element = (element == 3'd5);
  assign last_address = down ? (address == 6'd0) : (address == 6'd63);
  assign last_access  = last_element & last_address & background;
  assign next_element = last_element ? 3'd0 : element + 3'd1;
  assign next_table   = march_element(next_element);

  logic       start_run;
  assign start_run = start & ~start_previous & (state == IDLE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_previous <= 1'b0;
    else        start_previous <= start;

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      background <= 1'b0;
      element    <= 3'd0;
      address    <= 6'd0;
      writing    <= 1'b1;
    end else begin
      case (state)
        IDLE:
          if (start_run) begin
            state      <= RUN;
            background <= 1'b0;
            element    <= 3'd0;
            address    <= 6'd0;
            writing    <= 1'b1;
          end

        RUN:
          if (has_read & has_write & ~writing)
            writing <= 1'b1;
          else if (!last_address) begin
            address <= down ? address - 6'd1 : address + 6'd1;
            writing <= ~has_read;
          end else if (last_access)
            state <= DRAIN;
          else begin
            element    <= next_element;
            background <= background | last_element;
            address    <= next_table[0] ? 6'd63 : 6'd0;
            writing    <= ~next_table[4];
          end

        DRAIN:
          state <= LAST;

        default:
          state <= IDLE;
      endcase
    end
  end

  // Macro inputs, each straight from its own flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cen <= 1'b1;
      wen <= 1'b1;
      tm  <= 1'b0;
      a   <= 6'd0;
      d   <= 4'd0;
    end else begin
      cen <= (state != RUN);
      wen <= ~writing | (state != RUN);
      a   <= address;
      d   <= word;
      if (start_run)
        tm <= test_mode;
      else if (state == LAST)
        tm <= 1'b0;
    end
  end

  // Read compare pipeline
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_launched  <= 1'b0;
      check_sampled   <= 1'b0;
      expect_launched <= 4'd0;
      expect_sampled  <= 4'd0;
    end else begin
      check_launched  <= (state == RUN) & ~writing;
      expect_launched <= word;
      check_sampled   <= check_launched;
      expect_sampled  <= expect_launched;
    end
  end

  // Status
  // We fold the compare into fail with gates rather than an if, so that an
  // unknown q on a checked read makes fail unknown where an if would pass it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (start_run) begin
      busy <= 1'b1;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      fail <= fail | (check_sampled & |(q ^ expect_sampled));
      if (state == LAST) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

endmodule
