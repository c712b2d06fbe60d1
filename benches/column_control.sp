* Control of one column for the column-level benches: the timing chain, the
* dummy row, the column decoder and one always-selected row driver, with the
* loads that the rest of the macro puts on their nets.
.include ../spice/timing_chain.sp
.include ../spice/dummy_row.sp
.include ../spice/column_decoder.sp

.subckt column_control clk write tm tm_n a1 a1_n a0 a0_n wl dwl pre_n we
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ tap_normal tap_test c_norm c_norm_n c_test c_test_n write_n ck ck_n vdd vss
xchain clk vdd write tm tm_n dwl ck ck_n pre_n wl_en dummy_en end_n we
+ tap_normal tap_test c_norm c_norm_n c_test c_test_n write_n vdd vss timing_chain
xdummy dummy_en dwl vdd vss dummy_row
xcol a1 a1_n a0 a0_n end_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss column_decoder
xrowgate vss vss row vdd vss nor2
xrowdrive row wl_en wl vdd vss wl_driver

* enable inputs of the 15 other rows, 3.3 fF each, and the wl_en wire
cwlen wl_en vss 60f

* phase drivers of the other three slices, loaded by MN3, MP6 and the output latch's strobe gates
xother1 tap_normal tap_test c_norm c_norm_n c_test c_test_n write write_n ck ck_n
+ saen1 sap_n1 strobe1 vdd vss slice_timing
xother2 tap_normal tap_test c_norm c_norm_n c_test c_test_n write write_n ck ck_n
+ saen2 sap_n2 strobe2 vdd vss slice_timing
xother3 tap_normal tap_test c_norm c_norm_n c_test c_test_n write write_n ck ck_n
+ saen3 sap_n3 strobe3 vdd vss slice_timing
csaen1 saen1 vss 3f
csaen2 saen2 vss 3f
csaen3 saen3 vss 3f
csap1 sap_n1 vss 3f
csap2 sap_n2 vss 3f
csap3 sap_n3 vss 3f
cstrobe1 strobe1 vss 4f
cstrobe2 strobe2 vss 4f
cstrobe3 strobe3 vss 4f

* gates of the other three slices: 12 precharges and 3 amplifier
* precharges on pre_n, 3 write drivers on we, 3 muxes on each select
cpre_other pre_n vss 42f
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
ctapn tap_normal vss 8f
ctapt tap_test vss 8f
ccn c_norm vss 8f
ccnn c_norm_n vss 8f
cct c_test vss 8f
cctn c_test_n vss 8f
cwr write vss 8f
cwrn write_n vss 8f
csel0 sel0 vss 8f
csel1 sel1 vss 8f
csel2 sel2 vss 8f
csel3 sel3 vss 8f
cseln0 sel_n0 vss 8f
cseln1 sel_n1 vss 8f
cseln2 sel_n2 vss 8f
cseln3 sel_n3 vss 8f
.ends column_control
