FLEST critical column write, normal and test mode
* Row 15 of column k is written in cycle k + 1: 1, 0, 1, 0, the last two in
* test mode. Every column starts with all 16 cells opposite to the new value.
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
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
va0 a0_src 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
va1 a1_src 0 pwl(0 0 45n 0 45.1n {vdd})
vd d_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
vtm tm_src 0 pwl(0 0 45n 0 45.1n {vdd})
xdclk clk_src clk vdd vss driver
xda0 a0_src a0 vdd vss driver
xda0n a0 a0_n vdd vss inv
xda1 a1_src a1 vdd vss driver
xda1n a1 a1_n vdd vss inv
xdd d_src d vdd vss driver
xdtm tm_src tm vdd vss driver
xdtmn tm tm_n vdd vss inv

* control and decode: read low, write high, the accessed row always selected
xctrl clk vdd tm tm_n a1 a1_n a0 a0_n wl dwl pre_n we sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ phase_s_n phase_l strobe_n ck ck_n vdd vss column_control

xcells bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl vss vdd vss column_array
xs bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ pre_n we d phase_s_n phase_l strobe_n q vdd vdd vdd vdd vss sense_slice

* next stage on q
xload q qload vdd vss inv4

* columns 0 and 2 hold 0, columns 1 and 3 hold 1
.ic v(xcells.xr15c0.q)=0 v(xcells.xr15c0.qb)={vdd} v(xcells.xr15c1.q)={vdd} v(xcells.xr15c1.qb)=0
+ v(xcells.xr15c2.q)=0 v(xcells.xr15c2.qb)={vdd} v(xcells.xr15c3.q)={vdd} v(xcells.xr15c3.qb)=0
.ic v(xcells.xr0c0.q)=0 v(xcells.xr0c0.qb)={vdd} v(xcells.xr0c1.q)={vdd} v(xcells.xr0c1.qb)=0
+ v(xcells.xr0c2.q)=0 v(xcells.xr0c2.qb)={vdd} v(xcells.xr0c3.q)={vdd} v(xcells.xr0c3.qb)=0
.ic v(xcells.xr1c0.q)=0 v(xcells.xr1c0.qb)={vdd} v(xcells.xr1c1.q)={vdd} v(xcells.xr1c1.qb)=0
+ v(xcells.xr1c2.q)=0 v(xcells.xr1c2.qb)={vdd} v(xcells.xr1c3.q)={vdd} v(xcells.xr1c3.qb)=0
.ic v(xcells.xr2c0.q)=0 v(xcells.xr2c0.qb)={vdd} v(xcells.xr2c1.q)={vdd} v(xcells.xr2c1.qb)=0
+ v(xcells.xr2c2.q)=0 v(xcells.xr2c2.qb)={vdd} v(xcells.xr2c3.q)={vdd} v(xcells.xr2c3.qb)=0
.ic v(xcells.xr3c0.q)=0 v(xcells.xr3c0.qb)={vdd} v(xcells.xr3c1.q)={vdd} v(xcells.xr3c1.qb)=0
+ v(xcells.xr3c2.q)=0 v(xcells.xr3c2.qb)={vdd} v(xcells.xr3c3.q)={vdd} v(xcells.xr3c3.qb)=0
.ic v(xcells.xr4c0.q)=0 v(xcells.xr4c0.qb)={vdd} v(xcells.xr4c1.q)={vdd} v(xcells.xr4c1.qb)=0
+ v(xcells.xr4c2.q)=0 v(xcells.xr4c2.qb)={vdd} v(xcells.xr4c3.q)={vdd} v(xcells.xr4c3.qb)=0
.ic v(xcells.xr5c0.q)=0 v(xcells.xr5c0.qb)={vdd} v(xcells.xr5c1.q)={vdd} v(xcells.xr5c1.qb)=0
+ v(xcells.xr5c2.q)=0 v(xcells.xr5c2.qb)={vdd} v(xcells.xr5c3.q)={vdd} v(xcells.xr5c3.qb)=0
.ic v(xcells.xr6c0.q)=0 v(xcells.xr6c0.qb)={vdd} v(xcells.xr6c1.q)={vdd} v(xcells.xr6c1.qb)=0
+ v(xcells.xr6c2.q)=0 v(xcells.xr6c2.qb)={vdd} v(xcells.xr6c3.q)={vdd} v(xcells.xr6c3.qb)=0
.ic v(xcells.xr7c0.q)=0 v(xcells.xr7c0.qb)={vdd} v(xcells.xr7c1.q)={vdd} v(xcells.xr7c1.qb)=0
+ v(xcells.xr7c2.q)=0 v(xcells.xr7c2.qb)={vdd} v(xcells.xr7c3.q)={vdd} v(xcells.xr7c3.qb)=0
.ic v(xcells.xr8c0.q)=0 v(xcells.xr8c0.qb)={vdd} v(xcells.xr8c1.q)={vdd} v(xcells.xr8c1.qb)=0
+ v(xcells.xr8c2.q)=0 v(xcells.xr8c2.qb)={vdd} v(xcells.xr8c3.q)={vdd} v(xcells.xr8c3.qb)=0
.ic v(xcells.xr9c0.q)=0 v(xcells.xr9c0.qb)={vdd} v(xcells.xr9c1.q)={vdd} v(xcells.xr9c1.qb)=0
+ v(xcells.xr9c2.q)=0 v(xcells.xr9c2.qb)={vdd} v(xcells.xr9c3.q)={vdd} v(xcells.xr9c3.qb)=0
.ic v(xcells.xr10c0.q)=0 v(xcells.xr10c0.qb)={vdd} v(xcells.xr10c1.q)={vdd} v(xcells.xr10c1.qb)=0
+ v(xcells.xr10c2.q)=0 v(xcells.xr10c2.qb)={vdd} v(xcells.xr10c3.q)={vdd} v(xcells.xr10c3.qb)=0
.ic v(xcells.xr11c0.q)=0 v(xcells.xr11c0.qb)={vdd} v(xcells.xr11c1.q)={vdd} v(xcells.xr11c1.qb)=0
+ v(xcells.xr11c2.q)=0 v(xcells.xr11c2.qb)={vdd} v(xcells.xr11c3.q)={vdd} v(xcells.xr11c3.qb)=0
.ic v(xcells.xr12c0.q)=0 v(xcells.xr12c0.qb)={vdd} v(xcells.xr12c1.q)={vdd} v(xcells.xr12c1.qb)=0
+ v(xcells.xr12c2.q)=0 v(xcells.xr12c2.qb)={vdd} v(xcells.xr12c3.q)={vdd} v(xcells.xr12c3.qb)=0
.ic v(xcells.xr13c0.q)=0 v(xcells.xr13c0.qb)={vdd} v(xcells.xr13c1.q)={vdd} v(xcells.xr13c1.qb)=0
+ v(xcells.xr13c2.q)=0 v(xcells.xr13c2.qb)={vdd} v(xcells.xr13c3.q)={vdd} v(xcells.xr13c3.qb)=0
.ic v(xcells.xr14c0.q)=0 v(xcells.xr14c0.qb)={vdd} v(xcells.xr14c1.q)={vdd} v(xcells.xr14c1.qb)=0
+ v(xcells.xr14c2.q)=0 v(xcells.xr14c2.qb)={vdd} v(xcells.xr14c3.q)={vdd} v(xcells.xr14c3.qb)=0
.ic v(xs.xout.qi)={vdd} v(xs.xout.qi_n)=0

* the rest of row 15
.include row_rest.sp

.control
set num_threads=1
save clk wl we d xcells.xr15c0.q xcells.xr15c0.qb xcells.xr15c1.q xcells.xr15c1.qb
+ xcells.xr15c2.q xcells.xr15c2.qb xcells.xr15c3.q xcells.xr15c3.qb bl0 blb0 vdd
tran 5p 90n 0 1n
let half = v(vdd)[0] / 2

* wordline of each write
meas tran wr1 when v(wl)=$&half rise=1
meas tran wr2 when v(wl)=$&half rise=2
meas tran wr3 when v(wl)=$&half rise=3
meas tran wr4 when v(wl)=$&half rise=4
meas tran wf1 when v(wl)=$&half fall=1
meas tran wf2 when v(wl)=$&half fall=2
meas tran wf3 when v(wl)=$&half fall=3
meas tran wf4 when v(wl)=$&half fall=4

* storage node trip, q crossing qb after the clock rise
* A cell that never trips leaves its preset end-of-run time, so its margin
* comes out negative instead of voiding the run.
let trip1 = 90n
let trip2 = 90n
let trip3 = 90n
let trip4 = 90n
meas tran trip1 when v(xcells.xr15c0.q)=v(xcells.xr15c0.qb) cross=1 td=10n
meas tran trip2 when v(xcells.xr15c1.q)=v(xcells.xr15c1.qb) cross=1 td=30n
meas tran trip3 when v(xcells.xr15c2.q)=v(xcells.xr15c2.qb) cross=1 td=50n
meas tran trip4 when v(xcells.xr15c3.q)=v(xcells.xr15c3.qb) cross=1 td=70n

* q - qb of each written cell 2 ns after its wordline falls
let cell1 = v(xcells.xr15c0.q) - v(xcells.xr15c0.qb)
let cell2 = v(xcells.xr15c1.q) - v(xcells.xr15c1.qb)
let cell3 = v(xcells.xr15c2.q) - v(xcells.xr15c2.qb)
let cell4 = v(xcells.xr15c3.q) - v(xcells.xr15c3.qb)
let settle1 = wf1 + 2n
let settle2 = wf2 + 2n
let settle3 = wf3 + 2n
let settle4 = wf4 + 2n
meas tran held1 find cell1 at=$&settle1
meas tran held2 find cell2 at=$&settle2
meas tran held3 find cell3 at=$&settle3
meas tran held4 find cell4 at=$&settle4

let write_margin_ps = 1e12 * (wf1 - trip1)
print write_margin_ps
let write_margin_ps = 1e12 * (wf2 - trip2)
print write_margin_ps
let write_margin_ps = 1e12 * (wf3 - trip3)
print write_margin_ps
let write_margin_ps = 1e12 * (wf4 - trip4)
print write_margin_ps

* test mode must leave the end of the write wordline where it was
let test_end_shift_ps = 1e12 * (wf3 - wf1 - 40n)
print test_end_shift_ps
let test_end_shift_ps = 1e12 * (wf4 - wf2 - 40n)
print test_end_shift_ps

* the first write pulls blb0 to ground; the precharge restores it to 90%
* of vdd after the clock falls
let restored = 0.9 * v(vdd)[0]
meas tran clock_fall when v(clk)=$&half fall=1
meas tran restore_t when v(blb0)=$&restored rise=1 td=$&wf1
let precharge_restore_ps = 1e12 * (restore_t - clock_fall)
print precharge_restore_ps

let write_failures = (held1 lt 0) + (held2 gt 0) + (held3 lt 0) + (held4 gt 0)
let write_window_ps = 1e12 * (wf1 - wr1)
let test_write_window_ps = 1e12 * (wf3 - wr3)
print write_failures write_window_ps test_write_window_ps
.endc
.end
