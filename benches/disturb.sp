FLEST read disturb, critical column, normal mode
* Row 15 holds 0, 1, 0, 1 in columns 0 to 3, the rows above the opposite.
* Six reads alternate between column 0 and column 1, and columns 2 and 3 are
* half-selected throughout.
.include ../spice/column_array.sp
.include ../spice/sense_slice.sp
.include column_control.sp

.param vdd=1.8
vsupply vdd 0 {vdd}
* KLU with bypass: figures within 0.1%, about 0.6 of the CPU (doc/run_time.rst)
.option klu bypass=1
vground vss 0 0

* bench drivers: a unit inverter and a four-unit one
.subckt driver in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv4
.ends driver

* stimulus, 50 MHz, inputs move 5 ns before each rise
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0
+ 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0)
va0 a0_src 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd}
+ 85n {vdd} 85.1n 0 105n 0 105.1n {vdd})
vtm tm_src 0 0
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

* next stage on q
xload q qload vdd vss inv4

* the four columns behind the mux
.ic v(xcells.xr15c0.q)=0 v(xcells.xr15c0.qb)={vdd} v(xcells.xr15c1.q)={vdd} v(xcells.xr15c1.qb)=0
+ v(xcells.xr15c2.q)=0 v(xcells.xr15c2.qb)={vdd} v(xcells.xr15c3.q)={vdd} v(xcells.xr15c3.qb)=0
.ic v(xcells.xr0c0.q)={vdd} v(xcells.xr0c0.qb)=0 v(xcells.xr0c1.q)=0 v(xcells.xr0c1.qb)={vdd}
+ v(xcells.xr0c2.q)={vdd} v(xcells.xr0c2.qb)=0 v(xcells.xr0c3.q)=0 v(xcells.xr0c3.qb)={vdd}
.ic v(xcells.xr1c0.q)={vdd} v(xcells.xr1c0.qb)=0 v(xcells.xr1c1.q)=0 v(xcells.xr1c1.qb)={vdd}
+ v(xcells.xr1c2.q)={vdd} v(xcells.xr1c2.qb)=0 v(xcells.xr1c3.q)=0 v(xcells.xr1c3.qb)={vdd}
.ic v(xcells.xr2c0.q)={vdd} v(xcells.xr2c0.qb)=0 v(xcells.xr2c1.q)=0 v(xcells.xr2c1.qb)={vdd}
+ v(xcells.xr2c2.q)={vdd} v(xcells.xr2c2.qb)=0 v(xcells.xr2c3.q)=0 v(xcells.xr2c3.qb)={vdd}
.ic v(xcells.xr3c0.q)={vdd} v(xcells.xr3c0.qb)=0 v(xcells.xr3c1.q)=0 v(xcells.xr3c1.qb)={vdd}
+ v(xcells.xr3c2.q)={vdd} v(xcells.xr3c2.qb)=0 v(xcells.xr3c3.q)=0 v(xcells.xr3c3.qb)={vdd}
.ic v(xcells.xr4c0.q)={vdd} v(xcells.xr4c0.qb)=0 v(xcells.xr4c1.q)=0 v(xcells.xr4c1.qb)={vdd}
+ v(xcells.xr4c2.q)={vdd} v(xcells.xr4c2.qb)=0 v(xcells.xr4c3.q)=0 v(xcells.xr4c3.qb)={vdd}
.ic v(xcells.xr5c0.q)={vdd} v(xcells.xr5c0.qb)=0 v(xcells.xr5c1.q)=0 v(xcells.xr5c1.qb)={vdd}
+ v(xcells.xr5c2.q)={vdd} v(xcells.xr5c2.qb)=0 v(xcells.xr5c3.q)=0 v(xcells.xr5c3.qb)={vdd}
.ic v(xcells.xr6c0.q)={vdd} v(xcells.xr6c0.qb)=0 v(xcells.xr6c1.q)=0 v(xcells.xr6c1.qb)={vdd}
+ v(xcells.xr6c2.q)={vdd} v(xcells.xr6c2.qb)=0 v(xcells.xr6c3.q)=0 v(xcells.xr6c3.qb)={vdd}
.ic v(xcells.xr7c0.q)={vdd} v(xcells.xr7c0.qb)=0 v(xcells.xr7c1.q)=0 v(xcells.xr7c1.qb)={vdd}
+ v(xcells.xr7c2.q)={vdd} v(xcells.xr7c2.qb)=0 v(xcells.xr7c3.q)=0 v(xcells.xr7c3.qb)={vdd}
.ic v(xcells.xr8c0.q)={vdd} v(xcells.xr8c0.qb)=0 v(xcells.xr8c1.q)=0 v(xcells.xr8c1.qb)={vdd}
+ v(xcells.xr8c2.q)={vdd} v(xcells.xr8c2.qb)=0 v(xcells.xr8c3.q)=0 v(xcells.xr8c3.qb)={vdd}
.ic v(xcells.xr9c0.q)={vdd} v(xcells.xr9c0.qb)=0 v(xcells.xr9c1.q)=0 v(xcells.xr9c1.qb)={vdd}
+ v(xcells.xr9c2.q)={vdd} v(xcells.xr9c2.qb)=0 v(xcells.xr9c3.q)=0 v(xcells.xr9c3.qb)={vdd}
.ic v(xcells.xr10c0.q)={vdd} v(xcells.xr10c0.qb)=0 v(xcells.xr10c1.q)=0 v(xcells.xr10c1.qb)={vdd}
+ v(xcells.xr10c2.q)={vdd} v(xcells.xr10c2.qb)=0 v(xcells.xr10c3.q)=0 v(xcells.xr10c3.qb)={vdd}
.ic v(xcells.xr11c0.q)={vdd} v(xcells.xr11c0.qb)=0 v(xcells.xr11c1.q)=0 v(xcells.xr11c1.qb)={vdd}
+ v(xcells.xr11c2.q)={vdd} v(xcells.xr11c2.qb)=0 v(xcells.xr11c3.q)=0 v(xcells.xr11c3.qb)={vdd}
.ic v(xcells.xr12c0.q)={vdd} v(xcells.xr12c0.qb)=0 v(xcells.xr12c1.q)=0 v(xcells.xr12c1.qb)={vdd}
+ v(xcells.xr12c2.q)={vdd} v(xcells.xr12c2.qb)=0 v(xcells.xr12c3.q)=0 v(xcells.xr12c3.qb)={vdd}
.ic v(xcells.xr13c0.q)={vdd} v(xcells.xr13c0.qb)=0 v(xcells.xr13c1.q)=0 v(xcells.xr13c1.qb)={vdd}
+ v(xcells.xr13c2.q)={vdd} v(xcells.xr13c2.qb)=0 v(xcells.xr13c3.q)=0 v(xcells.xr13c3.qb)={vdd}
.ic v(xcells.xr14c0.q)={vdd} v(xcells.xr14c0.qb)=0 v(xcells.xr14c1.q)=0 v(xcells.xr14c1.qb)={vdd}
+ v(xcells.xr14c2.q)={vdd} v(xcells.xr14c2.qb)=0 v(xcells.xr14c3.q)=0 v(xcells.xr14c3.qb)={vdd}
.ic v(xs.xout.qi)={vdd} v(xs.xout.qi_n)=0

* the rest of row 15
.include row_rest.sp

.control
set num_threads=1
save clk wl q bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 vdd
+ xcells.xr15c0.q xcells.xr15c0.qb xcells.xr15c1.q xcells.xr15c1.qb
+ xcells.xr15c2.q xcells.xr15c2.qb xcells.xr15c3.q xcells.xr15c3.qb
tran 5p 130n 0 1n
let half = v(vdd)[0] / 2

* q at the end of each cycle: 0, 1, 0, 1, 0, 1
meas tran q1 find v(q) at=29n
meas tran q2 find v(q) at=49n
meas tran q3 find v(q) at=69n
meas tran q4 find v(q) at=89n
meas tran q5 find v(q) at=109n
meas tran q6 find v(q) at=129n

* peak of each cell's low storage node over the six reads
meas tran peak0 max v(xcells.xr15c0.q) from=10n to=130n
meas tran peak1 max v(xcells.xr15c1.qb) from=10n to=130n
meas tran peak2 max v(xcells.xr15c2.q) from=10n to=130n
meas tran peak3 max v(xcells.xr15c3.qb) from=10n to=130n

* q - qb of row 15 after the last read
let cell0 = v(xcells.xr15c0.q) - v(xcells.xr15c0.qb)
let cell1 = v(xcells.xr15c1.q) - v(xcells.xr15c1.qb)
let cell2 = v(xcells.xr15c2.q) - v(xcells.xr15c2.qb)
let cell3 = v(xcells.xr15c3.q) - v(xcells.xr15c3.qb)
meas tran end0 find cell0 at=129n
meas tran end1 find cell1 at=129n
meas tran end2 find cell2 at=129n
meas tran end3 find cell3 at=129n

let failed_reads = (q1 gt half) + (q2 lt half) + (q3 gt half) + (q4 lt half) + (q5 gt half) + (q6 lt half)
let disturb_failures = (end0 gt 0) + (end1 lt 0) + (end2 gt 0) + (end3 lt 0)
compose peaks values $&peak0 $&peak1 $&peak2 $&peak3
let disturb_peak_mv = 1000 * vecmax(peaks)
print disturb_failures disturb_peak_mv failed_reads
.endc
.end
