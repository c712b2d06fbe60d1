FLEST macro on transistors: five reads for the model's comparison
* Reads of the far and near rows in both data, normal then test mode, on an
* array that holds the checkerboard; the first read only settles q.
.include ../spice/flest.sp
.include model_read_stimulus.sp

.param vdd=1.8
.option klu
* bypass skips the idle cells: 21% of a run, figures within 0.2% (doc/run_time.rst)
.option bypass=1
vmacro vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vground vss 0 0

.include macro_harness.sp

.control
set num_threads=1
save clk q3 q2 q1 q0 vdd

tran 20p 120n 0 1n
wrdata model_read.dat v(clk) v(q3) v(q2) v(q1) v(q0) v(vdd)
rusage totcputime
.endc
.end
