# A write that takes word 44, bit 3 (row 11, column 12) from 0 to 1 forces
# the cell above it, word 40, bit 3 (row 10, column 12), to 0.
/^ *if (writing) begin$/a\
      if (a == 6'd44 && memory[44][3] === 1'b0 && d[3] === 1'b1) memory[40][3] = 1'b0;
