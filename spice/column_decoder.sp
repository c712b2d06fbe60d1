* Column decoder: the pmos read selects are a static decode of the latched
* a[1:0], so a select moves only when the address does, in the low phase.
* The nmos selects add the latched write, so they rise in writes only, and
* in the low phase ahead of the write.
.subckt column_decoder a1 a1_n a0 a0_n write
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss
xd0 a1_n a0_n sel_n0 vdd vss nand2_wide
xd1 a1_n a0 sel_n1 vdd vss nand2_wide
xd2 a1 a0_n sel_n2 vdd vss nand2_wide
xd3 a1 a0 sel_n3 vdd vss nand2_wide
xwn write write_n vdd vss inv
xw0 sel_n0 write_n sel0 vdd vss nor2
xw1 sel_n1 write_n sel1 vdd vss nor2
xw2 sel_n2 write_n sel2 vdd vss nor2
xw3 sel_n3 write_n sel3 vdd vss nor2
.ends column_decoder
