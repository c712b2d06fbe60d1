# The amplifier of bit 2 has a 150 mV offset toward 1. The typical normal
# split (235 mV) overcomes it and the test-mode split (96 mV) does not, so
# only test-mode reads of 0 on bit 2 go wrong.
/^ *draw_offsets();$/a\
    offset_mv[2] = 150.0;
