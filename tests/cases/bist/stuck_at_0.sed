# The cell of word 37, bit 1 (row 9, column 5) holds 0 whatever is written.
/^ *else memory\[a\] = spoiled ? 4'bxxxx : d;$/a\
      memory[37][1] = 1'b0;
