FLEST wordline enable against the row predecoder, address at the latch's last moment
* Row 3 is accessed in cycle 1 and row 7 in cycle 2, which differ in a4
* alone. A binary search finds the latest a4 change before the clock rise
* that still reaches row 7, and the peak of row 3's wordline in that cycle.
.include ../spice/row_decoder.sp
.include ../spice/timing_chain.sp
.include ../spice/dummy_row.sp

.param vdd=1.8
vsupply vdd 0 {vdd}
vground vss 0 0

* bench drivers: a unit inverter and a four-unit one
.subckt driver in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv4
.ends driver

* clock rises at 10 and 30 ns; a5, a3, a2 hold row 3's 0, 1, 1
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
* a4 moves at a time that the search sets, scaled to the supply
va4 a4_unit 0 pulse(0 1 25n 20p 20p 100n 200n)
ea4 a4_src 0 a4_unit 0 {vdd}
xdclk clk_src clk vdd vss driver
xda4 a4_src a4 vdd vss driver

* the macro's clock buffers and address latches
xclk1 clk clk_n vdd vss inv4
xclk2 clk_n clkb vdd vss inv4
xla5 vss clkb clk_n a5_l a5_ln vdd vss in_latch
xla4 a4 clkb clk_n a4_l a4_ln vdd vss in_latch
xla3 vdd clkb clk_n a3_l a3_ln vdd vss in_latch
xla2 vdd clkb clk_n a2_l a2_ln vdd vss in_latch
* the nine other latches on the clock
xlother1 vss clkb clk_n o1 o1_n vdd vss in_latch
xlother2 vss clkb clk_n o2 o2_n vdd vss in_latch
xlother3 vss clkb clk_n o3 o3_n vdd vss in_latch
xlother4 vss clkb clk_n o4 o4_n vdd vss in_latch
xlother5 vss clkb clk_n o5 o5_n vdd vss in_latch
xlother6 vss clkb clk_n o6 o6_n vdd vss in_latch
xlother7 vss clkb clk_n o7 o7_n vdd vss in_latch
xlother8 vss clkb clk_n o8 o8_n vdd vss in_latch
xlother9 vss clkb clk_n o9 o9_n vdd vss in_latch

* timing in write mode, where a stray wordline would write its row
xchain clkb vdd vdd vss vdd dwl ck ck_n pre_n
+ group0 group1 group2 group3 wl_en0 wl_en1 wl_en2 wl_en3 dummy_en we
+ phase_s_n phase_l strobe_n vdd vss timing_chain
xdummy dummy_en dwl vdd vss dummy_row
xrow a5_l a5_ln a4_l a4_ln a3_l a3_ln a2_l a2_ln
+ group0 group1 group2 group3 wl_en0 wl_en1 wl_en2 wl_en3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* rows 3 and 7 carry a row's load as the dummy row does, the rest a cap
xr3 vss vss wl3 vss vss bitcell
xr3b vss vss wl3 vss vss bitcell
xr3c vss vss wl3 vss vss bitcell
xr3d vss vss wl3 vss vss bitcell
xr3e vss vss wl3 vss vss bitcell
xr3f vss vss wl3 vss vss bitcell
xr3g vss vss wl3 vss vss bitcell
xr3h vss vss wl3 vss vss bitcell
xr7 vss vss wl7 vss vss bitcell
xr7b vss vss wl7 vss vss bitcell
xr7c vss vss wl7 vss vss bitcell
xr7d vss vss wl7 vss vss bitcell
xr7e vss vss wl7 vss vss bitcell
xr7f vss vss wl7 vss vss bitcell
xr7g vss vss wl7 vss vss bitcell
xr7h vss vss wl7 vss vss bitcell
cwl3 wl3 vss 8f
cwl7 wl7 vss 8f
cwl0 wl0 vss 80f
cwl1 wl1 vss 80f
cwl2 wl2 vss 80f
cwl4 wl4 vss 80f
cwl5 wl5 vss 80f
cwl6 wl6 vss 80f
cwl8 wl8 vss 80f
cwl9 wl9 vss 80f
cwl10 wl10 vss 80f
cwl11 wl11 vss 80f
cwl12 wl12 vss 80f
cwl13 wl13 vss 80f
cwl14 wl14 vss 80f
cwl15 wl15 vss 80f

* loads on the chain's outputs, as in the macro
cpre pre_n vss 58f
cck ck vss 8f
cck_n ck_n vss 8f
cphase_s phase_s_n vss 36f
cphase_l phase_l vss 16f
cstrobe strobe_n vss 16f

.control
set num_threads=1
save clk a4 wl3 wl7 vdd

* Search the a4 change from 3 ns before to 1 ns after the 30 ns clock rise
* at the source: 'late' is the earliest change that row 7 missed, 'early'
* the latest that it took. The clock reaches the latches later than that.
let early = 3n
let late = -1n
let near_top = 0
let step = 0
while step lt 10
  let lead = (early + late) / 2
  let start = 30n - lead
  alter @va4[pulse] = [ 0 1 $&start 20p 20p 100n 200n ]
  tran 5p 42n 0 50p
  let half = v(vdd)[0] / 2
  meas tran top7 max v(wl7) from=30n to=42n
  if top7 gt half
    let early = lead
  else
    let late = lead
  end
  let step = step + 1
end

* Within a few ps of that moment the latch is metastable and resolves late,
* so the runs below move a4 10 ps and 20 ps before it.
let start = 30n - early - 10p
alter @va4[pulse] = [ 0 1 $&start 20p 20p 100n 200n ]
tran 5p 42n 0 50p
let supply = v(vdd)[0]
meas tran near3 max v(wl3) from=30n to=42n
let near_top = near3 / supply
let start = 30n - early - 20p
alter @va4[pulse] = [ 0 1 $&start 20p 20p 100n 200n ]
tran 5p 42n 0 50p
let supply = v(vdd)[0]
meas tran top3 max v(wl3) from=30n to=42n
meas tran top7 max v(wl7) from=30n to=42n
meas tran first3 max v(wl3) from=10n to=20n
let latch_setup_ps = 1e12 * early
let missed_ps = 1e12 * late
let near_peak_pct = 100 * near_top
let old_row_peak_pct = 100 * top3 / supply
let new_row_pct = 100 * top7 / supply
let first_row_pct = 100 * first3 / supply
print latch_setup_ps missed_ps near_peak_pct old_row_peak_pct new_row_pct first_row_pct
.endc
.end
