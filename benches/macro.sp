FLEST whole macro at 50 MHz: write 64 words, read them back serpentine
* pattern 0 writes the checkerboard, 1 its inverse, 2 address bits as data.
.include ../spice/flest.sp
.include macro_stimulus.sp

.param vdd=1.8 pattern=0 tm=0
.option klu
* bypass skips the idle cells, and trtol=2 takes 0.83 of a run; each moves
* the macro's figures by under 1% (doc/run_time.rst)
.option bypass=1
.option trtol=2
vmacro vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vground vss 0 0

* values for the measurement
vpattern pat 0 {pattern}
vtest tmv 0 {tm}
rpattern pat 0 1meg
rtest tmv 0 1meg

.include macro_harness.sp

.control
set num_threads=1
save clk q3 q2 q1 q0 vmacro#branch pat tmv vdd
+ xflest.xcore.xslice0.saen xflest.xcore.xslice1.saen xflest.xcore.xslice2.saen xflest.xcore.xslice3.saen

tran 20p 2.6u 0 1n
wrdata macro.dat v(clk) v(q3) v(q2) v(q1) v(q0) i(vmacro) v(pat) v(tmv) v(vdd)

* phase S of the four slices in the first read
let half = v(vdd)[0] / 2
meas tran phase_s0 when v(xflest.xcore.xslice0.saen)=$&half rise=1
meas tran phase_s1 when v(xflest.xcore.xslice1.saen)=$&half rise=1
meas tran phase_s2 when v(xflest.xcore.xslice2.saen)=$&half rise=1
meas tran phase_s3 when v(xflest.xcore.xslice3.saen)=$&half rise=1
let phase_s = vector(4)
let phase_s[0] = phase_s0
let phase_s[1] = phase_s1
let phase_s[2] = phase_s2
let phase_s[3] = phase_s3
let phase_s_skew_ps = 1e12 * (vecmax(phase_s) - vecmin(phase_s))
print phase_s_skew_ps
.endc
.end
