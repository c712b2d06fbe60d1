FLEST critical column read, normal and test mode
* Column 0 holds 0 in row 15 and 1 in rows 0 to 14, column 1 the reverse,
* and columns 2 and 3 the inverse of columns 0 and 1.
* Cycles: column 0 and 1 in normal mode, then both in test mode.
.include ../spice/column_array.sp
.include ../spice/sense_slice.sp
.include column_control.sp

.param vdd=1.8
vsupply vdd 0 {vdd}
.csparam sampled = MC_MM_SWITCH
.csparam supply = {vdd}
* KLU with bypass: 0.59 of the CPU, figures within 0.4% (doc/run_time.rst)
.option klu bypass=1
vground vss 0 0

* bench drivers: a unit inverter and a four-unit one
.subckt driver in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv4
.ends driver

* stimulus, 50 MHz, inputs move 5 ns before each rise
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
va0 a0_src 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
vtm tm_src 0 pwl(0 0 45n 0 45.1n {vdd})
xdclk clk_src clk vdd vss driver
xda0 a0_src a0 vdd vss driver
xda0n a0 a0_n vdd vss inv
xdtm tm_src tm vdd vss driver
xdtmn tm tm_n vdd vss inv

* control and decode: column select a1 = 0, the accessed row always selected
xctrl clk vss tm tm_n vss vdd a0 a0_n wl dwl pre_n we sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ phase_s_n phase_l strobe_n ck ck_n vdd vss column_control

xcells bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl vss vdd vss column_array
xs bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ pre_n we vss phase_s_n phase_l strobe_n q vdd vdd vdd vdd vss sense_slice

* next stage on q, as in the macro: a four-unit gate and 10 fF of wire
xload q qload vdd vss inv4
cq q vss 10f

* column 0: 0 over 1; column 1: 1 over 0; q starts at 1
.ic v(xcells.xr15c0.q)=0 v(xcells.xr15c0.qb)={vdd} v(xcells.xr15c1.q)={vdd} v(xcells.xr15c1.qb)=0
.ic v(xcells.xr0c0.q)={vdd} v(xcells.xr0c0.qb)=0 v(xcells.xr0c1.q)=0 v(xcells.xr0c1.qb)={vdd}
.ic v(xcells.xr1c0.q)={vdd} v(xcells.xr1c0.qb)=0 v(xcells.xr1c1.q)=0 v(xcells.xr1c1.qb)={vdd}
.ic v(xcells.xr2c0.q)={vdd} v(xcells.xr2c0.qb)=0 v(xcells.xr2c1.q)=0 v(xcells.xr2c1.qb)={vdd}
.ic v(xcells.xr3c0.q)={vdd} v(xcells.xr3c0.qb)=0 v(xcells.xr3c1.q)=0 v(xcells.xr3c1.qb)={vdd}
.ic v(xcells.xr4c0.q)={vdd} v(xcells.xr4c0.qb)=0 v(xcells.xr4c1.q)=0 v(xcells.xr4c1.qb)={vdd}
.ic v(xcells.xr5c0.q)={vdd} v(xcells.xr5c0.qb)=0 v(xcells.xr5c1.q)=0 v(xcells.xr5c1.qb)={vdd}
.ic v(xcells.xr6c0.q)={vdd} v(xcells.xr6c0.qb)=0 v(xcells.xr6c1.q)=0 v(xcells.xr6c1.qb)={vdd}
.ic v(xcells.xr7c0.q)={vdd} v(xcells.xr7c0.qb)=0 v(xcells.xr7c1.q)=0 v(xcells.xr7c1.qb)={vdd}
.ic v(xcells.xr8c0.q)={vdd} v(xcells.xr8c0.qb)=0 v(xcells.xr8c1.q)=0 v(xcells.xr8c1.qb)={vdd}
.ic v(xcells.xr9c0.q)={vdd} v(xcells.xr9c0.qb)=0 v(xcells.xr9c1.q)=0 v(xcells.xr9c1.qb)={vdd}
.ic v(xcells.xr10c0.q)={vdd} v(xcells.xr10c0.qb)=0 v(xcells.xr10c1.q)=0 v(xcells.xr10c1.qb)={vdd}
.ic v(xcells.xr11c0.q)={vdd} v(xcells.xr11c0.qb)=0 v(xcells.xr11c1.q)=0 v(xcells.xr11c1.qb)={vdd}
.ic v(xcells.xr12c0.q)={vdd} v(xcells.xr12c0.qb)=0 v(xcells.xr12c1.q)=0 v(xcells.xr12c1.qb)={vdd}
.ic v(xcells.xr13c0.q)={vdd} v(xcells.xr13c0.qb)=0 v(xcells.xr13c1.q)=0 v(xcells.xr13c1.qb)={vdd}
.ic v(xcells.xr14c0.q)={vdd} v(xcells.xr14c0.qb)=0 v(xcells.xr14c1.q)=0 v(xcells.xr14c1.qb)={vdd}
.ic v(xs.xout.qi)={vdd} v(xs.xout.qi_n)=0

* columns 2 and 3: a neighbour's discharged bitline on the far side of the
* read, behind the off mux
.ic v(xcells.xr15c2.q)={vdd} v(xcells.xr15c2.qb)=0 v(xcells.xr15c3.q)=0 v(xcells.xr15c3.qb)={vdd}
.ic v(xcells.xr0c2.q)=0 v(xcells.xr0c2.qb)={vdd} v(xcells.xr0c3.q)={vdd} v(xcells.xr0c3.qb)=0
.ic v(xcells.xr1c2.q)=0 v(xcells.xr1c2.qb)={vdd} v(xcells.xr1c3.q)={vdd} v(xcells.xr1c3.qb)=0
.ic v(xcells.xr2c2.q)=0 v(xcells.xr2c2.qb)={vdd} v(xcells.xr2c3.q)={vdd} v(xcells.xr2c3.qb)=0
.ic v(xcells.xr3c2.q)=0 v(xcells.xr3c2.qb)={vdd} v(xcells.xr3c3.q)={vdd} v(xcells.xr3c3.qb)=0
.ic v(xcells.xr4c2.q)=0 v(xcells.xr4c2.qb)={vdd} v(xcells.xr4c3.q)={vdd} v(xcells.xr4c3.qb)=0
.ic v(xcells.xr5c2.q)=0 v(xcells.xr5c2.qb)={vdd} v(xcells.xr5c3.q)={vdd} v(xcells.xr5c3.qb)=0
.ic v(xcells.xr6c2.q)=0 v(xcells.xr6c2.qb)={vdd} v(xcells.xr6c3.q)={vdd} v(xcells.xr6c3.qb)=0
.ic v(xcells.xr7c2.q)=0 v(xcells.xr7c2.qb)={vdd} v(xcells.xr7c3.q)={vdd} v(xcells.xr7c3.qb)=0
.ic v(xcells.xr8c2.q)=0 v(xcells.xr8c2.qb)={vdd} v(xcells.xr8c3.q)={vdd} v(xcells.xr8c3.qb)=0
.ic v(xcells.xr9c2.q)=0 v(xcells.xr9c2.qb)={vdd} v(xcells.xr9c3.q)={vdd} v(xcells.xr9c3.qb)=0
.ic v(xcells.xr10c2.q)=0 v(xcells.xr10c2.qb)={vdd} v(xcells.xr10c3.q)={vdd} v(xcells.xr10c3.qb)=0
.ic v(xcells.xr11c2.q)=0 v(xcells.xr11c2.qb)={vdd} v(xcells.xr11c3.q)={vdd} v(xcells.xr11c3.qb)=0
.ic v(xcells.xr12c2.q)=0 v(xcells.xr12c2.qb)={vdd} v(xcells.xr12c3.q)={vdd} v(xcells.xr12c3.qb)=0
.ic v(xcells.xr13c2.q)=0 v(xcells.xr13c2.qb)={vdd} v(xcells.xr13c3.q)={vdd} v(xcells.xr13c3.qb)=0
.ic v(xcells.xr14c2.q)=0 v(xcells.xr14c2.qb)={vdd} v(xcells.xr14c3.q)={vdd} v(xcells.xr14c3.qb)=0

* the rest of row 15
.include row_rest.sp

.control
set num_threads=1
save clk wl q bl0 blb0 bl1 blb1 bl2 blb2 sel_n1 xs.dl xs.dlb xs.saen xs.isolate xs.xsa.head vdd
+ ck_n xctrl.xchain.late_n3 xctrl.wl_en3 xs.sap_n xs.strobe dwl
* A mismatch sample below 1.5 V stops after its normal reads, the only ones
* that its row judges. The 1.5 V samples keep their test reads for the screen.
let short_run = sampled gt 0.5 & supply lt 1.45
if short_run
  tran 5p 50n 0 1n
else
  tran 5p 90n 0 1n
end
let half = v(vdd)[0] / 2

* normal reads: phase S, wordline and splits
meas tran ts1 when v(xs.saen)=$&half rise=1
meas tran ts2 when v(xs.saen)=$&half rise=2
meas tran wr1 when v(wl)=$&half rise=1
meas tran wf1 when v(wl)=$&half fall=1
meas tran mbl1 find v(bl0) at=$&ts1
meas tran mblb1 find v(blb0) at=$&ts1
meas tran mdl1 find v(xs.dl) at=$&ts1
meas tran mdlb1 find v(xs.dlb) at=$&ts1
meas tran mbl2 find v(bl1) at=$&ts2
meas tran mblb2 find v(blb1) at=$&ts2
meas tran mdl2 find v(xs.dl) at=$&ts2
meas tran mdlb2 find v(xs.dlb) at=$&ts2

* stages of the first read, for the timing budget
meas tran c_clk when v(clk)=$&half rise=1
meas tran c_ck_n when v(ck_n)=$&half fall=1
meas tran c_late when v(xctrl.xchain.late_n3)=$&half fall=1
meas tran c_wl_en when v(xctrl.wl_en3)=$&half rise=1
meas tran c_dwl when v(dwl)=$&half rise=1
meas tran c_phase_l when v(xs.sap_n)=$&half fall=1
meas tran c_strobe when v(xs.strobe)=$&half rise=1
meas tran c_q when v(q)=$&half fall=1
meas tran c_phase_l2 when v(xs.sap_n)=$&half fall=2
meas tran c_q2 when v(q)=$&half rise=1

* q at the end of each cycle: 0, 1, then 0, 1 in test mode
meas tran q1 find v(q) at=29n
meas tran q2 find v(q) at=49n

let failed_reads = (q1 gt half) + (q2 lt half)
let split_mv = 1000 * (mblb1 - mbl1)
print split_mv
let split_mv = 1000 * (mbl2 - mblb2)
print split_mv
let sense_split_mv = 1000 * (mdlb1 - mdl1)
print sense_split_mv
let sense_split_mv = 1000 * (mdl2 - mdlb2)
print sense_split_mv
let window_ps = 1e12 * (wf1 - wr1)
print failed_reads window_ps

* The read's end against phase S: the wordline's fall, and the isolation
* pair letting go where its gate is a threshold below the sense nodes.
* Then the lowest selected and half-selected bitline of the first read
* (column 2 holds the inverse of column 0) and the amplifier's head before
* phase L.
let isolated = 2 * v(vdd)[0] / 3
meas tran iso1 when v(xs.isolate)=$&isolated rise=1
let wordline_end_ps = 1e12 * (wf1 - ts1)
let mux_off_ps = 1e12 * (iso1 - ts1)
meas tran selected_low_v min v(bl0) from=$&wr1 to=29n
meas tran half_selected_low_v min v(blb2) from=$&wr1 to=29n
meas tran head_peak_v max v(xs.xsa.head) from=$&c_clk to=$&c_phase_l
meas tran select_open when v(sel_n1)=$&half fall=1
meas tran wr2 when v(wl)=$&half rise=2
let select_lead_ps = 1e12 * (wr2 - select_open)
print select_lead_ps
let head_over_mv = 1000 * (head_peak_v - v(vdd)[0])
print wordline_end_ps mux_off_ps selected_low_v half_selected_low_v head_over_mv

* test-mode reads
if short_run = 0
  meas tran ts3 when v(xs.saen)=$&half rise=3
  meas tran ts4 when v(xs.saen)=$&half rise=4
  meas tran wr3 when v(wl)=$&half rise=3
  meas tran wf3 when v(wl)=$&half fall=3
  meas tran mbl3 find v(bl0) at=$&ts3
  meas tran mblb3 find v(blb0) at=$&ts3
  meas tran mdl3 find v(xs.dl) at=$&ts3
  meas tran mdlb3 find v(xs.dlb) at=$&ts3
  meas tran mbl4 find v(bl1) at=$&ts4
  meas tran mblb4 find v(blb1) at=$&ts4
  meas tran mdl4 find v(xs.dl) at=$&ts4
  meas tran mdlb4 find v(xs.dlb) at=$&ts4
  meas tran c_dwl3 when v(dwl)=$&half rise=3
  meas tran q3 find v(q) at=69n
  meas tran q4 find v(q) at=89n
  let test_failed_reads = (q3 gt half) + (q4 lt half)
  let test_split_mv = 1000 * (mblb3 - mbl3)
  print test_split_mv
  let test_split_mv = 1000 * (mbl4 - mblb4)
  print test_split_mv
  let test_sense_split_mv = 1000 * (mdlb3 - mdl3)
  print test_sense_split_mv
  let test_sense_split_mv = 1000 * (mdl4 - mdlb4)
  print test_sense_split_mv
  let test_share_pct = 100 * (mblb3 - mbl3) / (mblb1 - mbl1)
  print test_share_pct
  let test_share_pct = 100 * (mbl4 - mblb4) / (mbl2 - mblb2)
  print test_share_pct
  let test_window_ps = 1e12 * (wf3 - wr3)
  print test_failed_reads test_window_ps
  meas tran iso3 when v(xs.isolate)=$&isolated rise=3
  let test_wordline_end_ps = 1e12 * (wf3 - ts3)
  let test_mux_off_ps = 1e12 * (iso3 - ts3)
  print test_wordline_end_ps test_mux_off_ps
end

let clk_to_ck_n_ps = 1e12 * (c_ck_n - c_clk)
let ck_n_to_late_ps = 1e12 * (c_late - c_ck_n)
let late_to_wl_en_ps = 1e12 * (c_wl_en - c_late)
let wl_en_to_wl_ps = 1e12 * (wr1 - c_wl_en)
let wl_to_phase_s_ps = 1e12 * (ts1 - wr1)
let dummy_lead_ps = 1e12 * (wr1 - c_dwl)
let phase_s_to_l_ps = 1e12 * (c_phase_l - ts1)
let phase_l_to_strobe_ps = 1e12 * (c_strobe - c_phase_l)
let strobe_to_q_ps = 1e12 * (c_q - c_strobe)
let clk_to_q_ps = 1e12 * (c_q - c_clk)
print clk_to_ck_n_ps ck_n_to_late_ps late_to_wl_en_ps wl_en_to_wl_ps wl_to_phase_s_ps dummy_lead_ps
print phase_s_to_l_ps phase_l_to_strobe_ps strobe_to_q_ps clk_to_q_ps
.endc
.end
