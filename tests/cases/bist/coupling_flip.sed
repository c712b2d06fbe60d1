# A write that changes word 21, bit 2 (row 5, column 9) inverts its neighbour
# in the row, word 22, bit 2 (column 10).
/^ *if (writing) begin$/a\
      if (a == 6'd21 && memory[21][2] !== d[2]) memory[22][2] = ~memory[22][2];
