* Sense slice: one bit. Four columns of precharge and mux, the write driver,
* the sense amplifier, the output latch, and the slice's own phase-S
* selector and phase drivers. The supplies of the precharge, the phase
* drivers and the output latch are brought out apart so that the energy
* bench can measure them; the macro joins them.
.subckt sense_slice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 pre_n we d
+ tap_normal tap_test c_norm c_norm_n c_test c_test_n write write_n ck ck_n q
+ vdd vdd_precharge vdd_timing vdd_out vss
xpre0 bl0 blb0 pre_n vdd_precharge precharge
xpre1 bl1 blb1 pre_n vdd_precharge precharge
xpre2 bl2 blb2 pre_n vdd_precharge precharge
xpre3 bl3 blb3 pre_n vdd_precharge precharge

xmux0 bl0 blb0 dl dlb sel0 sel_n0 vdd vss colmux
xmux1 bl1 blb1 dl dlb sel1 sel_n1 vdd vss colmux
xmux2 bl2 blb2 dl dlb sel2 sel_n2 vdd vss colmux
xmux3 bl3 blb3 dl dlb sel3 sel_n3 vdd vss colmux

* Each sense node carries the input pair's gates (17 fF, set by the offset
* row), MP4 and MP5 (1/0.5, halved from 2/0.5 within that row), the four mux
* drains, the write driver, the output latch and the precharge devices. The
* drawing adds 22.6 fF of wire against the 3 fF estimated here.
cdl dl vss 3f
cdlb dlb vss 3f

xwrite dl dlb d we vdd vss write_driver

xtiming tap_normal tap_test c_norm c_norm_n c_test c_test_n write write_n ck ck_n
+ saen sap_n strobe vdd_timing vss slice_timing

xsa dl dlb saen sap_n pre_n vdd vss sense_amp
xout dl dlb strobe q vdd_out vss out_latch
.ends sense_slice

* Phase S two gates after its tap, phase L five gates later, and the read
* strobe after phase L. All three drop two gates after the clock falls,
* ahead of the precharge.
.subckt slice_timing tap_normal tap_test c_norm c_norm_n c_test c_test_n write write_n ck ck_n
+ saen sap_n strobe vdd vss
* no phase S in a write
xsel tap_normal tap_test vss c_norm c_norm_n c_test c_test_n write write_n tap vdd vss tap_select
xphs tap ck saen_n vdd vss nand2
xphsb saen_n saen vdd vss inv

* gap
xgap1 saen gap1 vdd vss inv
xgap2 gap1 gap2 vdd vss inv
xgap3 gap2 gap3 vdd vss inv
xgap4 gap3 gap4 vdd vss inv
xphl gap4 ck sap_n vdd vss nand2

* read strobe
xst sap_n ck_n strobe0 vdd vss nor2
xst1 strobe0 strobe1 vdd vss inv
xst2 strobe1 strobe vdd vss inv

* short internal nets
ctap tap vss 0.5f
csaen_n saen_n vss 0.5f
csaen saen vss 1f
cgap1 gap1 vss 0.5f
cgap2 gap2 vss 0.5f
cgap3 gap3 vss 0.5f
cgap4 gap4 vss 0.5f
csap sap_n vss 0.5f
cstrobe0 strobe0 vss 0.5f
cstrobe1 strobe1 vss 0.5f
cstrobe strobe vss 0.5f
.ends slice_timing
