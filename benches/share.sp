FLEST macro on transistors: test-mode share in the nearest and farthest groups
* A word of each data in row 1 (predecode group 0) and row 15 (group 3),
* normal then test mode, on an array that holds the checkerboard. Both rows
* hold the same data in every column, so only their group differs.
.include ../spice/flest.sp
.include share_stimulus.sp

.param vdd=1.8
* KLU halves a run with figures within 0.05%. Device bypass stays off, as it
* moved a normal split by 1.4% at slow_cold (doc/run_time.rst).
.option klu
vmacro vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vground vss 0 0

.include macro_harness.sp

.control
set num_threads=1
save clk vdd xflest.xcore.xslice0.saen
+ xflest.xcore.bl1 xflest.xcore.blb1 xflest.xcore.bl2 xflest.xcore.blb2

tran 20p 180n 0 1n
wrdata share.dat v(clk) v(xflest.xcore.xslice0.saen)
+ v(xflest.xcore.bl1) v(xflest.xcore.blb1) v(xflest.xcore.bl2) v(xflest.xcore.blb2) v(vdd)
.endc
.end
