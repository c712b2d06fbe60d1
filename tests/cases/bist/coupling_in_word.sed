# A write of 1 into word 7, bit 0 (column 3) also sets bit 1 of the same word
# (column 7). Every background writes four equal bits, so bit 1 is always
# written with the value that the fault gives it, and March C- on these
# backgrounds cannot see the fault.
/^ *else memory\[a\] = spoiled ? 4'bxxxx : d;$/a\
      if (a == 6'd7 && d[0] === 1'b1) memory[7][1] = 1'b1;
