* Timing chain: gated clock, the wordline enable of each predecode group,
* precharge, the inverter chain from the dummy wordline with its taps, and
* the one phase generator of the four slices.
.subckt timing_chain clk en write tm tm_n dwl ck ck_n pre_n
+ group0 group1 group2 group3 wl_en0 wl_en1 wl_en2 wl_en3 dummy_en we
+ phase_s_n phase_l strobe_n vdd vss

* gated clock
xck clk en ck_n vdd vss nand2
xckb ck_n ck vdd vss inv4

* late clock: the wordline enables wait for the predecoder and the row nor2
xlate ck_n late vdd vss inv4

* precharge: off two gates after the clock rises, on six gates after it
* falls, once phase S and the strobe are off
xpd1 ck pd1 vdd vss inv
xpd2 pd1 pd2 vdd vss inv
xpd3 pd2 pd3 vdd vss inv
xpd4 pd3 pd4 vdd vss inv
xpreg ck pd4 pre_x vdd vss nor2
xpre pre_x pre_n vdd vss inv4

* wordline enable of the selected predecode group only, from the late
* clock to the wordline end
xgl0 late group0 late_n0 vdd vss nand2
xgl1 late group1 late_n1 vdd vss nand2
xgl2 late group2 late_n2 vdd vss nand2
xgl3 late group3 late_n3 vdd vss nand2
xwl0 end late_n0 wl_en0 vdd vss nor2_group
xwl1 end late_n1 wl_en1 vdd vss nor2_group
xwl2 end late_n2 wl_en2 vdd vss nor2_group
xwl3 end late_n3 wl_en3 vdd vss nor2_group

* Dummy enable through the same two gates, high through the whole high
* phase, so the chain holds. It carries a group's load: four row drivers'
* enables and their wire, in the dummy row's driver and this wire.
xdl late vdd late_nd vdd vss nand2
xdummy vss late_nd dummy_en vdd vss nor2_group
cdummy_en dummy_en vss 22f

* write enable: like a group enable, but in writes only
xglw late write late_nw vdd vss nand2
xwlw end late_nw wl_write vdd vss nor2
xwe wl_write we_n vdd vss inv
xweb we_n we vdd vss inv4

* chain of like stages from the dummy wordline
xs1 dwl s1 vdd vss inv4
xs2 s1 s2 vdd vss inv
xs3 s2 s3 vdd vss inv
xs4 s3 s4 vdd vss inv
xs5 s4 s5 vdd vss inv
xs6 s5 s6 vdd vss inv
xs7 s6 s7 vdd vss inv
* Past the normal tap the chain runs in writes only, and in reads it rests
* as it does before a write, so a write latched late has no stages to ripple
* before the write tap line lets the wordline rise.
xs8 write_n s7 s8 vdd vss nor2
xs9 s8 s9 vdd vss inv
xs10 s9 s10 vdd vss inv
xs11 s10 s11 vdd vss inv
xs12 s11 s12 vdd vss inv
xs13 s12 s13 vdd vss inv

* tap lines, each a stage beside the chain, so a chain node carries the
* same load in every mode; the test tap line stays high outside test mode
xtapt s1 tm tap_test vdd vss nand2_tap
xtapn s7 tap_normal vdd vss inv4
* the normal read's wordline end, two stages ahead of phase S, for the
* end's own path through wl_en and the row driver
xtape s5 tap_end vdd vss inv4
xtapw s13 tap_write vdd vss inv

* mode: normal and test read taps, write tap
xcn write tm c_norm vdd vss nor2
xct write tm_n c_test vdd vss nor2
xcni c_norm c_norm_n vdd vss inv
xcti c_test c_test_n vdd vss inv
xwi write write_n vdd vss inv

* wordline end on its own tap line in normal reads, on the test tap line
* in test reads, or on the write tap
xend tap_end tap_test tap_write c_norm c_norm_n c_test c_test_n write write_n end vdd vss tap_select

* Phase S, none in a write. It ends two gates after the clock falls, so the
* strobe has closed before the isolation pair joins the sense nodes to the
* bitlines again.
xsel tap_normal tap_test vss c_norm c_norm_n c_test c_test_n write write_n tap vdd vss tap_select
xphase tap ck pd2 phase_s_n phase_l strobe_n vdd vss phase_generator

* short internal nets
clate late vss 1f
clate_n0 late_n0 vss 0.5f
clate_n1 late_n1 vss 0.5f
clate_n2 late_n2 vss 0.5f
clate_n3 late_n3 vss 0.5f
clate_nd late_nd vss 0.5f
clate_nw late_nw vss 0.5f
cwl_write wl_write vss 0.5f
cwe_n we_n vss 0.5f
cpd1 pd1 vss 0.5f
cpd2 pd2 vss 0.5f
cpd3 pd3 vss 0.5f
cpd4 pd4 vss 0.5f
cpre_x pre_x vss 0.5f
cs1 s1 vss 0.5f
cs2 s2 vss 0.5f
cs3 s3 vss 0.5f
cs4 s4 vss 0.5f
cs5 s5 vss 0.5f
cs6 s6 vss 0.5f
cs7 s7 vss 0.5f
cs8 s8 vss 0.5f
cs9 s9 vss 0.5f
cs10 s10 vss 0.5f
cs11 s11 vss 0.5f
cs12 s12 vss 0.5f
cs13 s13 vss 0.5f
ctap_normal tap_normal vss 1f
ctap_end tap_end vss 1f
ctap_test tap_test vss 1f
ctap_write tap_write vss 0.5f
cend end vss 1f
ctap tap vss 0.5f
.ends timing_chain

* Phase S from the selected tap, phase L one gap later, then the read strobe.
* The head switch is on while the clock is low, too.
.subckt phase_generator tap ck ck_late phase_s_n phase_l strobe_n vdd vss
xphs tap ck_late phase_s_n vdd vss nand2_wide
xgap1 phase_s_n gap1 vdd vss inv
xgap2 gap1 gap2 vdd vss inv
xgap3 gap2 gap3 vdd vss inv
xgap4 gap3 gap4 vdd vss inv
xgap5 gap4 gap5 vdd vss inv
xgap6 gap5 gap6 vdd vss inv
xgap7 gap6 gap7 vdd vss inv
xgap8 gap7 gap8 vdd vss inv
xphl gap8 ck phase_l vdd vss nand2
xst phase_l ck strobe_n vdd vss nand2
cgap1 gap1 vss 0.5f
cgap2 gap2 vss 0.5f
cgap3 gap3 vss 0.5f
cgap4 gap4 vss 0.5f
cgap5 gap5 vss 0.5f
cgap6 gap6 vss 0.5f
cgap7 gap7 vss 0.5f
cgap8 gap8 vss 0.5f
.ends phase_generator
