* Control of one column for the column-level benches: the timing chain, the
* dummy row, the column decoder and one always-selected row driver, with the
* loads that the rest of the macro puts on their nets.
.include ../spice/timing_chain.sp
.include ../spice/dummy_row.sp
.include ../spice/column_decoder.sp

.subckt column_control clk write tm tm_n a1 a1_n a0 a0_n wl dwl pre_n we
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 phase_s_n phase_l strobe_n ck ck_n vdd vss
* the row is in the farthest predecode group
xchain clk vdd write tm tm_n dwl ck ck_n pre_n
+ vss vss vss vdd wl_en0 wl_en1 wl_en2 wl_en3 dummy_en we
+ phase_s_n phase_l strobe_n vdd vss timing_chain
xdummy dummy_en dwl vdd vss dummy_row
xcol a1 a1_n a0 a0_n write sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss column_decoder
xrowgate vss vss row vdd vss nor2
xrowdrive row wl_en3 wl vdd vss wl_driver

* enable inputs of the group's 3 other rows, 3.3 fF each, and the group's
* line, the far group's length; the other groups stay low
cwlen3 wl_en3 vss 20f
cwlen0 wl_en0 vss 23f
cwlen1 wl_en1 vss 23f
cwlen2 wl_en2 vss 23f

.include other_slices.sp

* The other three slices on the rest: pre_n as the phase trunks (102 fF
* in the macro), 3 write drivers on we, 3 muxes on each select.
cpre_other pre_n vss 65f
cwe_other we vss 13f
csel_other0 sel0 vss 6.5f
csel_other1 sel1 vss 6.5f
csel_other2 sel2 vss 6.5f
csel_other3 sel3 vss 6.5f
cseln_other0 sel_n0 vss 13f
cseln_other1 sel_n1 vss 13f
cseln_other2 sel_n2 vss 13f
cseln_other3 sel_n3 vss 13f

* wire loads of the macro's control nets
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
.ends column_control
