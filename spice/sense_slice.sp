* Sense slice: one bit. Four columns of precharge and mux, the write driver,
* the isolation pair, the sense amplifier, the output latch and the local
* buffers of the phase trunks. The supplies of the precharge, the phase
* buffers and the output latch are brought out apart so that the energy
* bench can measure them; the macro joins them.
.subckt sense_slice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 pre_n we d
+ phase_s_n phase_l strobe_n q
+ vdd vdd_precharge vdd_timing vdd_out vss
xpre0 bl0 blb0 pre_n vdd_precharge precharge
xpre1 bl1 blb1 pre_n vdd_precharge precharge
xpre2 bl2 blb2 pre_n vdd_precharge precharge
xpre3 bl3 blb3 pre_n vdd_precharge precharge

* reads pass the pmos alone; the nmos selects rise in writes only
xmux0 bl0 blb0 db dbb sel0 sel_n0 vdd vss colmux
xmux1 bl1 blb1 db dbb sel1 sel_n1 vdd vss colmux
xmux2 bl2 blb2 db dbb sel2 sel_n2 vdd vss colmux
xmux3 bl3 blb3 db dbb sel3 sel_n3 vdd vss colmux
cdb db vss 1f
cdbb dbb vss 1f

xwrite db dbb d we vdd vss write_driver

* Isolation: the data lines leave the sense nodes as this slice's phase S
* rises, so the latch regenerates alone and the bitlines stop at their split.
* It has a buffer of its own, so MN3's load does not slow it.
xisot db isolate dl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xisoc dbb isolate dlb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
cdl dl vss 1f
cdlb dlb vss 1f

* local phase buffers
xbi phase_s_n isolate vdd_timing vss inv4
xbs phase_s_n saen vdd_timing vss inv
xbl phase_l sap_n vdd_timing vss inv
xbt strobe_n strobe vdd_timing vss inv
cisolate isolate vss 1f
csaen saen vss 1f
csap sap_n vss 0.5f
cstrobe strobe vss 0.5f

xsa dl dlb saen sap_n phase_l pre_n vdd vss sense_amp
xout dl dlb strobe q vdd_out vss out_latch
.ends sense_slice
