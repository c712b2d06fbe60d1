# Address 18 selects no word. Its writes are lost, and with no cell on the
# bitlines each amplifier of its reads settles by the sign of its own offset.
s/^\( *\)else memory\[a\] = spoiled ? 4'bxxxx : d;$/\1else if (a != 6'd18) memory[a] = spoiled ? 4'bxxxx : d;/
s/^\( *\)sensed\[bit_index\] = spoiled ? 1'bx : sensed_bit(bit_index, word\[bit_index\], mode);$/\1sensed[bit_index] = spoiled ? 1'bx : address == 6'd18 ? offset_mv[bit_index] > 0.0 : sensed_bit(bit_index, word[bit_index], mode);/
