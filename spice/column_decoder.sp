* Column decoder: a nor3 for each of the four mux selects, gated by the mux
* enable, and an inverter for the pmos side.
.subckt column_decoder a1 a1_n a0 a0_n mux_en_n
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss
xc0 mux_en_n a1 a0 sel0 vdd vss nor3
xc1 mux_en_n a1 a0_n sel1 vdd vss nor3
xc2 mux_en_n a1_n a0 sel2 vdd vss nor3
xc3 mux_en_n a1_n a0_n sel3 vdd vss nor3
xi0 sel0 sel_n0 vdd vss inv4
xi1 sel1 sel_n1 vdd vss inv4
xi2 sel2 sel_n2 vdd vss inv4
xi3 sel3 sel_n3 vdd vss inv4
.ends column_decoder
