# Address 45 (row 11) selects row 10 as well, so it reaches word 41 in place
# of its own word, which no address reaches.
s/^\( *\)else memory\[a\] = spoiled ? 4'bxxxx : d;$/\1else memory[a == 6'd45 ? 6'd41 : a] = spoiled ? 4'bxxxx : d;/
s/^\( *\)address = a;$/\1address = a == 6'd45 ? 6'd41 : a;/
