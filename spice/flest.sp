* FLEST: 16 x 16 six-transistor SRAM, 64 words of 4 bits.
.include array.sp
.include row_decoder.sp
.include column_decoder.sp
.include dummy_row.sp
.include timing_chain.sp
.include sense_slice.sp

.subckt flest clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 tm q3 q2 q1 q0 vdd vss
xcore clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 tm q3 q2 q1 q0
+ vdd vdd vdd vdd vdd vdd vdd vdd vss flest_core
.ends flest

* The blocks' supplies are apart here, for the energy bench.
.subckt flest_core clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 tm q3 q2 q1 q0
+ vdd_in vdd_timing vdd_dummy vdd_decode vdd_array vdd_precharge vdd_sense vdd_out vss

* clock buffers for the input latches
xclk1 clk clk_n vdd_in vss inv4
xclk2 clk_n clkb vdd_in vss inv4

* input latches, transparent while clk is low
xlcen cen clkb clk_n cen_l cen_ln vdd_in vss in_latch
xlwen wen clkb clk_n read write vdd_in vss in_latch
xltm tm clkb clk_n tm_l tm_ln vdd_in vss in_latch
xla5 a5 clkb clk_n a5_l a5_ln vdd_in vss in_latch
xla4 a4 clkb clk_n a4_l a4_ln vdd_in vss in_latch
xla3 a3 clkb clk_n a3_l a3_ln vdd_in vss in_latch
xla2 a2 clkb clk_n a2_l a2_ln vdd_in vss in_latch
xla1 a1 clkb clk_n a1_l a1_ln vdd_in vss in_latch
xla0 a0 clkb clk_n a0_l a0_ln vdd_in vss in_latch
xld3 d3 clkb clk_n d3_l d3_ln vdd_in vss in_latch
xld2 d2 clkb clk_n d2_l d2_ln vdd_in vss in_latch
xld1 d1 clkb clk_n d1_l d1_ln vdd_in vss in_latch
xld0 d0 clkb clk_n d0_l d0_ln vdd_in vss in_latch

* control
xchain clkb cen_ln write tm_l tm_ln dwl ck ck_n pre_n
+ group0 group1 group2 group3 wl_en0 wl_en1 wl_en2 wl_en3 dummy_en we
+ phase_s_n phase_l strobe_n vdd_timing vss timing_chain
xdummy dummy_en dwl vdd_dummy vss dummy_row

* decoders
xrow a5_l a5_ln a4_l a4_ln a3_l a3_ln a2_l a2_ln
+ group0 group1 group2 group3 wl_en0 wl_en1 wl_en2 wl_en3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decode vss row_decoder
xcol a1_l a1_ln a0_l a0_ln write sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd_decode vss column_decoder

xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_array vss array

* bit i in columns 4i to 4i+3
xslice0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ pre_n we d0_l phase_s_n phase_l strobe_n q0
+ vdd_sense vdd_precharge vdd_timing vdd_out vss sense_slice
xslice1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ pre_n we d1_l phase_s_n phase_l strobe_n q1
+ vdd_sense vdd_precharge vdd_timing vdd_out vss sense_slice
xslice2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ pre_n we d2_l phase_s_n phase_l strobe_n q2
+ vdd_sense vdd_precharge vdd_timing vdd_out vss sense_slice
xslice3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ pre_n we d3_l phase_s_n phase_l strobe_n q3
+ vdd_sense vdd_precharge vdd_timing vdd_out vss sense_slice

* wires across the macro, at 0.18 fF/um
cpre pre_n vss 10f
cwe we vss 8f
cck ck vss 8f
cck_n ck_n vss 8f
cphase_s phase_s_n vss 8f
cphase_l phase_l vss 8f
cstrobe strobe_n vss 8f
csel0 sel0 vss 8f
csel1 sel1 vss 8f
csel2 sel2 vss 8f
csel3 sel3 vss 8f
cseln0 sel_n0 vss 8f
cseln1 sel_n1 vss 8f
cseln2 sel_n2 vss 8f
cseln3 sel_n3 vss 8f
.ends flest_core
