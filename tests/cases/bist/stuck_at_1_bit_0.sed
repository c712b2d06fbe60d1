# The cell of word 12, bit 0 (row 3, column 0) holds 1 whatever is written.
/^ *else memory\[a\] = spoiled ? 4'bxxxx : d;$/a\
      memory[12][0] = 1'b1;
