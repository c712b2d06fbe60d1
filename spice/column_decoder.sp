* Column decoder: a static nor2 decode of a[1:0] for each of the four mux
* selects, gated by the selected end tap in a wide nand2 that drives the
* pmos select line, and an inverter for the nmos side. The mux turns off one
* gate after the end tap, as phase S fires, and turns on again when the
* chain resets in the low phase, which only joins precharged lines.
.subckt column_decoder a1 a1_n a0 a0_n end_n
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss
xd0 a1 a0 dec0 vdd vss nor2
xd1 a1 a0_n dec1 vdd vss nor2
xd2 a1_n a0 dec2 vdd vss nor2
xd3 a1_n a0_n dec3 vdd vss nor2
xg0 dec0 end_n sel_n0 vdd vss nand2_wide
xg1 dec1 end_n sel_n1 vdd vss nand2_wide
xg2 dec2 end_n sel_n2 vdd vss nand2_wide
xg3 dec3 end_n sel_n3 vdd vss nand2_wide
xi0 sel_n0 sel0 vdd vss inv4
xi1 sel_n1 sel1 vdd vss inv4
xi2 sel_n2 sel2 vdd vss inv4
xi3 sel_n3 sel3 vdd vss inv4
cdec0 dec0 vss 0.5f
cdec1 dec1 vss 0.5f
cdec2 dec2 vss 0.5f
cdec3 dec3 vss 0.5f
.ends column_decoder
