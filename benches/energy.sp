FLEST read energy by block, four reads, a write and an idle cycle at 50 MHz
* Each block has its own supply, so the energy of each is its own.
.include ../spice/flest.sp
.include energy_stimulus.sp

.param vdd=1.8
vin vdd_in 0 {vdd}
vtiming vdd_timing 0 {vdd}
vdummy vdd_dummy 0 {vdd}
vdecode vdd_decode 0 {vdd}
varray vdd_array 0 {vdd}
vprecharge vdd_precharge 0 {vdd}
vsense vdd_sense 0 {vdd}
vout vdd_out 0 {vdd}
vdrive vdrive 0 {vdd}
vground vss 0 0

* bench drivers on their own supply: a unit inverter and a four-unit one
.subckt driver in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv4
.ends driver

xdclk clk_src clk vdrive vss driver
xdcen cen_src cen vdrive vss driver
xdwen wen_src wen vdrive vss driver
xdtm tm_src tm vdrive vss driver
xda5 a5_src a5 vdrive vss driver
xda4 a4_src a4 vdrive vss driver
xda3 a3_src a3 vdrive vss driver
xda2 a2_src a2 vdrive vss driver
xda1 a1_src a1 vdrive vss driver
xda0 a0_src a0 vdrive vss driver
xdd3 d3_src d3 vdrive vss driver
xdd2 d2_src d2 vdrive vss driver
xdd1 d1_src d1 vdrive vss driver
xdd0 d0_src d0 vdrive vss driver

xcore clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 tm q3 q2 q1 q0
+ vdd_in vdd_timing vdd_dummy vdd_decode vdd_array vdd_precharge vdd_sense vdd_out vss flest_core

* each q drives a four-unit gate and 10 fF of wire
xload3 q3 qload3 vdrive vss inv4
xload2 q2 qload2 vdrive vss inv4
xload1 q1 qload1 vdrive vss inv4
xload0 q0 qload0 vdrive vss inv4
cq3 q3 vss 10f
cq2 q2 vss 10f
cq1 q1 vss 10f
cq0 q0 vss 10f

* q starts at 1, opposite to the first read. The operating point strobes the
* output latch with dlb low, because the latch's own nodes have other names
* in the drawn slice's extraction than in its schematic.
.ic v(xcore.xslice0.strobe)={vdd} v(xcore.xslice0.dl)={vdd} v(xcore.xslice0.dlb)=0
.ic v(xcore.xslice1.strobe)={vdd} v(xcore.xslice1.dl)={vdd} v(xcore.xslice1.dlb)=0
.ic v(xcore.xslice2.strobe)={vdd} v(xcore.xslice2.dl)={vdd} v(xcore.xslice2.dlb)=0
.ic v(xcore.xslice3.strobe)={vdd} v(xcore.xslice3.dl)={vdd} v(xcore.xslice3.dlb)=0

.control
set num_threads=1
save vin#branch vtiming#branch vdummy#branch vdecode#branch varray#branch
+ vprecharge#branch vsense#branch vout#branch q0 vdd_in

* read energy by net, for the post tools/net_energy.py: the pull-up currents
* and voltages of every net in the netlist that signoff assembled as run.sp.
* ngspice's save takes at most 1000 words, so they go in one at a time.
foreach vector `python3 $ROOT/tools/net_energy.py saves run.sp --reads 40n 60n 80n 100n --supplies vin vtiming vdummy vdecode varray vprecharge vsense vout`
  save $vector
end
tran 20p 140n 0 1n
set filetype=binary
write energy_nets.raw
let supply = v(vdd_in)[0]

* Cycle k spans its clock rise at 20 + 20k ns to the next rise. Reads are
* cycles 0 to 3, the first untimed as in the macro; cycle 4 writes and
* cycle 5 idles.
foreach block in in timing dummy decode array precharge sense out
  let current = -i(v$block)
  meas tran r1 integ current from=40n to=60n
  meas tran r2 integ current from=60n to=80n
  meas tran r3 integ current from=80n to=100n
  meas tran w integ current from=100n to=120n
  meas tran i integ current from=120n to=140n
  let read_$block = 1e12 * supply * (r1 + r2 + r3) / 3
  let write_$block = 1e12 * supply * w
  let idle_$block = 1e12 * supply * i
end
let energy_inputs_pj = read_in
let energy_timing_pj = read_timing
let energy_dummy_pj = read_dummy
let energy_decode_pj = read_decode
let energy_array_pj = read_array
let energy_precharge_pj = read_precharge
let energy_sense_pj = read_sense
let energy_output_pj = read_out
let read_energy_pj = read_in + read_timing + read_dummy + read_decode + read_array + read_precharge + read_sense + read_out
let write_energy_pj = write_in + write_timing + write_dummy + write_decode + write_array + write_precharge + write_sense + write_out
let idle_energy_pj = idle_in + idle_timing + idle_dummy + idle_decode + idle_array + idle_precharge + idle_sense + idle_out
print energy_inputs_pj energy_timing_pj energy_dummy_pj energy_decode_pj
print energy_array_pj energy_precharge_pj energy_sense_pj energy_output_pj
print read_energy_pj write_energy_pj idle_energy_pj
.endc
.end
