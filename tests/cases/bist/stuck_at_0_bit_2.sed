# The cell of word 50, bit 2 (row 12, column 10) holds 0 whatever is written.
/^ *else memory\[a\] = spoiled ? 4'bxxxx : d;$/a\
      memory[50][2] = 1'b0;
