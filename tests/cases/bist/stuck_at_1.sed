# The cell of word 58, bit 3 (row 14, column 14) holds 1 whatever is written.
/^ *else memory\[a\] = spoiled ? 4'bxxxx : d;$/a\
      memory[58][3] = 1'b1;
