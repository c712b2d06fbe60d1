FLEST sense amplifier, phase S to phase L gap against the regeneration it must cover
* The chain and decoder run one test-mode read of column 0. Sources behind
* the bitlines set a split of exactly dv0 on the sense nodes at phase S.
.include ../spice/sense_slice.sp
.include column_control.sp

.param vdd=1.8 dv0=0.023
vsupply vdd 0 {vdd}
vground vss 0 0

* bench drivers: a unit inverter and a four-unit one
.subckt driver in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv4
.ends driver

* one clock rise, test mode throughout
vclk clk_src 0 pwl(0 0 2n 0 2.1n {vdd})
vtm tm_src 0 {vdd}
xdclk clk_src clk vdd vss driver
xdtm tm_src tm vdd vss driver
xdtmn tm tm_n vdd vss inv

* control and decode, column 0, the accessed row always selected
xctrl clk vss tm tm_n vss vdd vss vdd wl dwl pre_n we sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ phase_s_n phase_l strobe_n ck ck_n vdd vss column_control
xwln wl wl_n vdd vss inv
cwl wl vss 60f

* accessed pair: a colmux cell stands in for the accessed cell and joins
* bl0 and blb0 to sources dv0 apart while the wordline is on. The sources
* let go at the wordline end, because the column mux is still closed during
* phase S and a resistor would keep feeding the sense nodes.
vhigh vdd bl0_src 0
vlow vdd blb0_src {dv0}
xcell bl0_src blb0_src bl0 blb0 wl wl_n vdd vss colmux

xs bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ pre_n we vss phase_s_n phase_l strobe_n q vdd vdd vdd vdd vss sense_slice

* bitline wire
cbl0 bl0 vss 10f
cblb0 blb0 vss 10f
cbl1 bl1 vss 10f
cblb1 blb1 vss 10f
cbl2 bl2 vss 10f
cblb2 blb2 vss 10f
cbl3 bl3 vss 10f
cblb3 blb3 vss 10f

* next stage on q
xload q qload vdd vss inv4

.ic v(xs.xout.qi)={vdd} v(xs.xout.qi_n)=0

* One finger of MN1 and one MP4, outside the slice: biased from the run's
* own node levels, their VDSAT and gm stand for those of the slice's devices,
* which the extraction renumbers so that they cannot be probed by name.
vrepn repn 0 {vdd}
xrepn repn repn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vrepp repp 0 0
xrepp repp repp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
let vdsat_keep = 0
let gmn_keep = 0
let gmp_keep = 0
save xs.saen xs.sap_n xs.dl xs.dlb xs.xsa.tail vdd blb0_src

* Two trial reads: the mux and isolation pair pass only part of the source
* split to the sense nodes by phase S, so the low source is scaled by the
* ratio that each trial gives and the read repeated.
tran 1p 8n 0 5p
let dv0 = v(vdd)[0] - v(blb0_src)[0]
let half = v(vdd)[0] / 2
meas tran trial_s when v(xs.saen)=$&half rise=1
let trial = v(xs.dl) - v(xs.dlb)
meas tran trial_split find trial at=$&trial_s
let corrected = dv0 * dv0 / trial_split
alter vlow dc = $&corrected
tran 1p 8n 0 5p
let half = tran1.half
let dv0 = tran1.dv0
meas tran trial_s when v(xs.saen)=$&half rise=1
let trial = v(xs.dl) - v(xs.dlb)
meas tran trial_split find trial at=$&trial_s
let corrected = tran1.corrected * dv0 / trial_split
alter vlow dc = $&corrected
tran 1p 8n 0 5p

let dv0 = tran1.dv0
let supply = v(vdd)[0]
let half = supply / 2
let split = v(xs.dl) - v(xs.dlb)

* Phases at the sense amplifier, and the isolation pair letting go, taken
* where its gate is a threshold below the sense nodes.
meas tran phase_s when v(xs.saen)=$&half rise=1
meas tran phase_l when v(xs.sap_n)=$&half fall=1
let isolated = 2 * supply / 3
meas tran mux_off when v(xs.saen)=$&isolated rise=1

* sense nodes at both phases
meas tran split_s find split at=$&phase_s
meas tran split_l find split at=$&phase_l
meas tran high_l find v(xs.dl) at=$&phase_l
meas tran tail_l find v(xs.xsa.tail) at=$&phase_l

* the MN1 replica at the high node's drive over the tail at phase L, and
* the MP4 replica at full drive
let drive = high_l - tail_l
alter vrepn dc = $&drive
set readplot = $curplot
op
let vdsat_keep = @m.xrepn.msky130_fd_pr__nfet_01v8[vdsat]
let gmn_keep = @m.xrepn.msky130_fd_pr__nfet_01v8[gm]
let gmp_keep = @m.xrepp.msky130_fd_pr__pfet_01v8[gm]
setplot $readplot
let vdsat = vdsat_keep
let gmn_a = gmn_keep
let gmp = gmp_keep

* NMOS-only growth, from twice to eight times the starting split, or to
* phase L if that comes first
let double = 2 * split_s
let top = 8 * split_s
meas tran t_double when split=$&double rise=1 from=$&phase_s
if split_l lt top
  let top = split_l
  let t_top = phase_l
else
  meas tran t_top when split=$&top rise=1 from=$&phase_s
end
meas tran t_vdsat when split=$&vdsat rise=1 from=$&phase_s

* PMOS time constant, scaled from tdN by the gm of two MN1 fingers against
* one MP4

let gap_ps = 1e12 * (phase_l - phase_s)
let mux_off_ps = 1e12 * (mux_off - phase_s)
let split_mv = 1000 * split_s
let tdn_ps = 1e12 * (t_top - t_double) / ln(top / double)
let tdp_ps = tdn_ps * 2 * gmn_a / gmp
let vdsat_mv = 1000 * vdsat
let droop = supply - high_l
let droop_mv = 1000 * droop
let gap_needed_ps = 1e12 * (t_vdsat - phase_s)
let nmos_term_ps = tdn_ps * ln(vdsat / (2 * dv0))
let pmos_term_ps = 0
if 0.9 * droop gt vdsat
  let pmos_term_ps = tdp_ps * ln(0.9 * droop / vdsat)
end
let gap_formula_ps = nmos_term_ps + pmos_term_ps
let gap_slack_ps = gap_ps - gap_needed_ps
print split_mv gap_ps mux_off_ps tdn_ps tdp_ps vdsat_mv droop_mv
print gap_needed_ps nmos_term_ps pmos_term_ps gap_formula_ps gap_slack_ps
.endc
.end
