# A read of word 63, bit 0 (row 15, column 3) straight after a read of word
# 62 that gave 1 on bit 0 gives 1 as well. Only the final element reads on
# consecutive clocks, and only the checkerboard puts 1 in word 62, so the
# very last read of each run is its one wrong read.
/^ *logic reading = 1'b0;$/a\
  logic previous_reading = 1'b0;\
  logic [5:0] previous_address;
/^ *address = a;$/i\
    previous_reading = reading;\
    previous_address = address;
s/^\( *\)sensed\[bit_index\] = spoiled ? 1'bx : sensed_bit(bit_index, word\[bit_index\], mode);$/\1sensed[bit_index] = spoiled ? 1'bx : bit_index == 0 \&\& address == 6'd63 \&\& previous_reading \&\& previous_address == 6'd62 \&\& q[0] === 1'b1 ? 1'b1 : sensed_bit(bit_index, word[bit_index], mode);/
