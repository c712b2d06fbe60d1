FLEST sense amplifier offset, input-referred, by binary search
.include ../spice/sense_slice.sp
.include ../spice/column_decoder.sp
.include ../spice/timing_chain.sp

.param vdd=1.8
vsupply vdd 0 {vdd}
vground vss 0 0

* bench drivers: a unit inverter and a four-unit one
.subckt driver in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv4
.ends driver

* one read: clock, precharge off and input on at 0.1 ns, input off at
* 1.5 ns, the normal phase-S tap at 1.8 ns
vclk clk_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
vword word_src 0 pwl(0 0 0.1n 0 0.2n {vdd} 1.5n {vdd} 1.6n 0)
vtap tap_src 0 pwl(0 0 1.8n 0 1.9n {vdd})
xdclk clk_src ck vdd vss driver
xdclkn ck ck_n vdd vss inv4
xdpre clk_src pre_n vdd vss driver
xdword word_src word vdd vss driver
xdwordn word word_n vdd vss inv
xdtap tap_src tap vdd vss driver
xphase tap ck ck phase_s_n phase_l strobe_n vdd vss phase_generator

* column 0 selected
xcol vss vdd vss vdd vss sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss column_decoder

* input: a colmux cell joins bl0 and blb0 to sources that drop below vdd
* by the search's split. Both sources let go before phase S.
vhigh vdd bl0_src 0
vlow vdd blb0_src 0
xinput bl0_src blb0_src bl0 blb0 word word_n vdd vss colmux

xs bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ pre_n vss vss phase_s_n phase_l strobe_n q vdd vdd vdd vdd vss sense_slice

* bitline wire
cbl0 bl0 vss 10f
cblb0 blb0 vss 10f
cbl1 bl1 vss 10f
cblb1 blb1 vss 10f
cbl2 bl2 vss 10f
cblb2 blb2 vss 10f
cbl3 bl3 vss 10f
cblb3 blb3 vss 10f

* the other three bits' muxes on the select pair
xmux1 vdd vdd vdd vdd sel0 sel_n0 vdd vss colmux
xmux2 vdd vdd vdd vdd sel0 sel_n0 vdd vss colmux
xmux3 vdd vdd vdd vdd sel0 sel_n0 vdd vss colmux

.include other_slices.sp

* wire loads of the macro's control nets
cpre pre_n vss 10f
cck ck vss 8f
cck_n ck_n vss 8f
cphase_s phase_s_n vss 8f
cphase_l phase_l vss 8f
cstrobe strobe_n vss 8f
csel0 sel0 vss 8f
cseln0 sel_n0 vss 8f

* next stage on q
xload q qload vdd vss inv4

.ic v(xs.xout.qi)={vdd} v(xs.xout.qi_n)=0

.control
set num_threads=1
save xs.dl xs.dlb xs.saen vdd

* The search moves the split at the sources, bl0 minus blb0, with its low
* side below vdd and the other at vdd as in a read. The figure is the split
* on the sense nodes at phase S, so kicks at the sources do not count.
let low = -0.064
let high = 0.064
let split_low = 1
let split_high = 1
let step = 0
while step lt 9
  let input = (low + high) / 2
  let drop_bl = 0
  let drop_blb = 0
  if input lt 0
    let drop_bl = -input
  else
    let drop_blb = input
  end
  alter vhigh dc = $&drop_bl
  alter vlow dc = $&drop_blb
  tran 2p 4n 0 20p

  * split at phase S, decision at the end
  let half = v(vdd)[0] / 2
  let split = v(xs.dl) - v(xs.dlb)
  meas tran phase_s when v(xs.saen)=$&half rise=1
  meas tran split_s find split at=$&phase_s
  let last = length(split) - 1
  let decision = split[last]
  if decision gt 0
    let high = input
    let split_high = split_s
  else
    let low = input
    let split_low = split_s
  end
  echo step $&step input $&input split $&split_s decision $&decision
  let step = step + 1
end

* A search that never turned leaves the offset outside its range, and
* prints a word in place of a number so that the run gives no value.
if (split_low eq 1) or (split_high eq 1)
  echo offset_mv = beyond
else
  let offset_mv = 1000 * (split_low + split_high) / 2
  print offset_mv
end
.endc
.end
