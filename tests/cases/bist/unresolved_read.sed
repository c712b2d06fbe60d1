# The amplifier of bit 1 has a 96 mV offset toward 0, about the whole
# test-mode split (96.4 mV). A test-mode read of 1 on bit 1 leaves the latch
# 0.4 mV, far short of the 4.5 mV that it resolves within the gap, so q[1] is
# unknown; normal reads and reads of 0 keep ample margin.
/^ *draw_offsets();$/a\
    offset_mv[1] = -96.0;
