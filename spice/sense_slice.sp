* Sense slice: one bit. Four columns of precharge and mux, the write driver,
* the sense amplifier, the output latch and the local phase drivers.
.subckt sense_slice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ pre_n we d phs_n phl strobe q vdd vss
xpre0 bl0 blb0 pre_n vdd precharge
xpre1 bl1 blb1 pre_n vdd precharge
xpre2 bl2 blb2 pre_n vdd precharge
xpre3 bl3 blb3 pre_n vdd precharge

xmux0 bl0 blb0 dl dlb sel0 sel_n0 vdd vss colmux
xmux1 bl1 blb1 dl dlb sel1 sel_n1 vdd vss colmux
xmux2 bl2 blb2 dl dlb sel2 sel_n2 vdd vss colmux
xmux3 bl3 blb3 dl dlb sel3 sel_n3 vdd vss colmux

* data lines are the sense nodes, 16 um each
cdl dl vss 3f
cdlb dlb vss 3f

xwrite dl dlb d we vdd vss write_driver

* local phase drivers
xphs phs_n saen vdd vss inv4
xphl phl sap_n vdd vss inv4
csaen saen vss 0.5f
csap sap_n vss 0.5f

xsa dl dlb saen sap_n pre_n vdd vss sense_amp
xout dl dlb strobe q vdd vss out_latch
.ends sense_slice
