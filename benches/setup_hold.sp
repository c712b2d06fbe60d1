FLEST setup and hold of the address, data and write enable at the input latches
* A write to row 7, select 2, data 1010 follows a read of row 3, select 1,
* data 0101. A run passes when no other wordline passes 10% of vdd, row 7
* holds above 90% over its nominal pulse, select 2 alone is on from the
* wordline's rise to the mux end, and each latched value stays within 10% of
* its new rail. Times run from the clk pin's 50% rise to the group's 50%
* crossings; a negative hold means the group may move before the rise.
* The array and the sense slices are capacitors here.
.include ../spice/row_decoder.sp
.include ../spice/column_decoder.sp
.include ../spice/timing_chain.sp
.include ../spice/dummy_row.sp

.param vdd=1.8 search=1
vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vground vss 0 0

* search=1 runs the nominal read and the six searches, search=0 the nominal
* read alone, which prints clk_to_wl_ps and clk_to_dwl_ps: clk's 50% rise to
* row 7's 50% rise and to the dummy wordline's
vsearch srch 0 {search}
rsearch srch 0 1meg

* bench drivers on their own supply: a unit inverter and a four-unit one
.subckt driver in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv4
.ends driver

* Sources as in the nominal read, every input at its new value and wen
* high; the searches alter them. Each moving input has three levels, the
* first from the operating point on and one after each of two edges.
vclk clk_src 0 pwl(0 0 2.2n 0 2.3n {vdd})
va4 a4_src 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd} 40n {vdd} 40.1n 0)
va1 a1_src 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd} 40n {vdd} 40.1n 0)
va0 a0_src 0 pwl(0 0 1n 0 1.1n 0 40n 0 40.1n {vdd})
vd3 d3_src 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd} 40n {vdd} 40.1n 0)
vd2 d2_src 0 pwl(0 0 1n 0 1.1n 0 40n 0 40.1n {vdd})
vd1 d1_src 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd} 40n {vdd} 40.1n 0)
vd0 d0_src 0 pwl(0 0 1n 0 1.1n 0 40n 0 40.1n {vdd})
vwen wen_src 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd} 40n {vdd} 40.1n {vdd})

* cen low, tm low, a5 a3 a2 = 0 1 1 throughout
xdclk clk_src clk vdrive vss driver
xdcen vss cen vdrive vss driver
xdtm vss tm vdrive vss driver
xdwen wen_src wen vdrive vss driver
xda5 vss a5 vdrive vss driver
xda4 a4_src a4 vdrive vss driver
xda3 vdrive a3 vdrive vss driver
xda2 vdrive a2 vdrive vss driver
xda1 a1_src a1 vdrive vss driver
xda0 a0_src a0 vdrive vss driver
xdd3 d3_src d3 vdrive vss driver
xdd2 d2_src d2 vdrive vss driver
xdd1 d1_src d1 vdrive vss driver
xdd0 d0_src d0 vdrive vss driver

* the macro's clock buffers and input latches, as in flest_core. The clock
* is low at the operating point, so every latch is transparent there and
* starts at its input's old value.
xclk1 clk clk_n vdd vss inv4
xclk2 clk_n clkb vdd vss inv4
xlcen cen clkb clk_n cen_l cen_ln vdd vss in_latch
xlwen wen clkb clk_n read write vdd vss in_latch
xltm tm clkb clk_n tm_l tm_ln vdd vss in_latch
xla5 a5 clkb clk_n a5_l a5_ln vdd vss in_latch
xla4 a4 clkb clk_n a4_l a4_ln vdd vss in_latch
xla3 a3 clkb clk_n a3_l a3_ln vdd vss in_latch
xla2 a2 clkb clk_n a2_l a2_ln vdd vss in_latch
xla1 a1 clkb clk_n a1_l a1_ln vdd vss in_latch
xla0 a0 clkb clk_n a0_l a0_ln vdd vss in_latch
xld3 d3 clkb clk_n d3_l d3_ln vdd vss in_latch
xld2 d2 clkb clk_n d2_l d2_ln vdd vss in_latch
xld1 d1 clkb clk_n d1_l d1_ln vdd vss in_latch
xld0 d0 clkb clk_n d0_l d0_ln vdd vss in_latch

* control and decoders, as in flest_core
xchain clkb cen_ln write tm_l tm_ln dwl ck ck_n pre_n
+ group0 group1 group2 group3 wl_en0 wl_en1 wl_en2 wl_en3 dummy_en we
+ phase_s_n phase_l strobe_n vdd vss timing_chain
xdummy dummy_en dwl vdd vss dummy_row
xrow a5_l a5_ln a4_l a4_ln a3_l a3_ln a2_l a2_ln
+ group0 group1 group2 group3 wl_en0 wl_en1 wl_en2 wl_en3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xcol a1_l a1_ln a0_l a0_ln write sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss column_decoder

* Rows 3 and 7, the observed ones, carry a row's load as the dummy row
* does: 8 cells on vss, whose 16 access channels invert as the wordline
* rises, like the low-side channels of a row's 16 cells, and the array's
* 8 fF of wordline wire.
xr3a vss vss wl3 vss vss bitcell
xr3b vss vss wl3 vss vss bitcell
xr3c vss vss wl3 vss vss bitcell
xr3d vss vss wl3 vss vss bitcell
xr3e vss vss wl3 vss vss bitcell
xr3f vss vss wl3 vss vss bitcell
xr3g vss vss wl3 vss vss bitcell
xr3h vss vss wl3 vss vss bitcell
xr7a vss vss wl7 vss vss bitcell
xr7b vss vss wl7 vss vss bitcell
xr7c vss vss wl7 vss vss bitcell
xr7d vss vss wl7 vss vss bitcell
xr7e vss vss wl7 vss vss bitcell
xr7f vss vss wl7 vss vss bitcell
xr7g vss vss wl7 vss vss bitcell
xr7h vss vss wl7 vss vss bitcell
cwl3 wl3 vss 8f
cwl7 wl7 vss 8f

* The other 14 rows, which no edge in this bench selects: 56 fF, the charge
* over a full swing of 16 precharged cells of the array at typ (the 8 cells
* on vss above take 53 fF), and the 8 fF of wire.
cwl0 wl0 vss 64f
cwl1 wl1 vss 64f
cwl2 wl2 vss 64f
cwl4 wl4 vss 64f
cwl5 wl5 vss 64f
cwl6 wl6 vss 64f
cwl8 wl8 vss 64f
cwl9 wl9 vss 64f
cwl10 wl10 vss 64f
cwl11 wl11 vss 64f
cwl12 wl12 vss 64f
cwl13 wl13 vss 64f
cwl14 wl14 vss 64f
cwl15 wl15 vss 64f

* The four sense slices, in fF a slice from their gate widths: pre_n 12
* (precharge and amplifier precharge), we 6.1 and d 11.1 (write driver),
* the phase trunks 7, 2 and 2 (local buffers), sel 2.3 and sel_n 4.3 (one
* mux). The macro's wire capacitors of spice/flest.sp are added where it has
* one.
cpre pre_n vss 58f
cwe we vss 32f
cck ck vss 8f
cck_n ck_n vss 8f
cphase_s phase_s_n vss 36f
cphase_l phase_l vss 16f
cstrobe strobe_n vss 16f
csel0 sel0 vss 17f
csel1 sel1 vss 17f
csel2 sel2 vss 17f
csel3 sel3 vss 17f
cseln0 sel_n0 vss 25f
cseln1 sel_n1 vss 25f
cseln2 sel_n2 vss 25f
cseln3 sel_n3 vss 25f
cd3 d3_l vss 11f
cd2 d2_l vss 11f
cd1 d1_l vss 11f
cd0 d0_l vss 11f

* KLU and device bypass took a search run from 1.6 to 1.0 s at typ and moved
* no figure by more than 0.3 ps
.option klu bypass=1

.control
set num_threads=1
save clk a4 a1 a0 d3 d2 d1 d0 wen dwl wl_en1
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ a4_l a4_ln a1_l a1_ln a0_l a0_ln d3_l d2_l d1_l d0_l write read vdd srch

* What lasts across runs is made here, in the constant plot; a vector
* first made after a tran belongs to that run's plot alone.
let tclk_src = 2.2n
let edge = 0.1n
let after = 40n
let slack = 50p
let steps = 9
let vdv = 0
let half = 0
let lo = 0
let hi = 0
let skew = 0
let t_clk = 0
let t_acc = 0
let t_up = 0
let t_down = 0
let t_endn = 0
let t_wlen = 0
let t_stop = 0
let kk = 0
let it = 0
let x = 0
let good = 0
let bad = 0
let seen_good = 0
let seen_bad = 0
let searches_open = 0
let t_first = 0
let t_last = 0
let fig_setup = 0
let fig_hold = 0
let fig_sa = 0
let fig_ha = 0
let fig_sd = 0
let fig_hd = 0
let fig_sw = 0
let fig_hw = 0

* nominal read, inputs at their new values from the operating point on
tran 5p 5n 0 50p
let vdv = v(vdd)[0]
let half = vdv / 2
let lo = 0.1 * vdv
let hi = 0.9 * vdv
meas tran tc_read when v(clk)=$&half rise=1 > /dev/null
meas tran tw_read when v(wl7)=$&half rise=1 > /dev/null
meas tran td_read when v(dwl)=$&half rise=1 > /dev/null
let clk_to_wl_ps = 1e12 * (tw_read - tc_read)
let clk_to_dwl_ps = 1e12 * (td_read - tc_read)
print clk_to_wl_ps clk_to_dwl_ps
let search_on = v(srch)[0]

if search_on gt 0.5
  * Nominal write, every group moving from its old value to its new one
  * 1.2 ns before the clock source's rise. It sets the windows of the
  * checks: the accessed wordline's pulse, the mux end, the wordline
  * enable's rise, and the end of each run, 0.3 ns after the wordline has
  * fallen (nothing moves after that until the clock falls). It also
  * measures how much later a rising driver output crosses 50% than a
  * falling one; the searches move falling inputs that much later, so that
  * a group's pins cross together.
  alter @va4[pwl] = [ 0 0 1n 0 1.1n $&vdv 40n $&vdv 40.1n 0 ]
  alter @va1[pwl] = [ 0 0 1n 0 1.1n $&vdv 40n $&vdv 40.1n 0 ]
  alter @va0[pwl] = [ 0 $&vdv 1n $&vdv 1.1n 0 40n 0 40.1n $&vdv ]
  alter @vd3[pwl] = [ 0 0 1n 0 1.1n $&vdv 40n $&vdv 40.1n 0 ]
  alter @vd2[pwl] = [ 0 $&vdv 1n $&vdv 1.1n 0 40n 0 40.1n $&vdv ]
  alter @vd1[pwl] = [ 0 0 1n 0 1.1n $&vdv 40n $&vdv 40.1n 0 ]
  alter @vd0[pwl] = [ 0 $&vdv 1n $&vdv 1.1n 0 40n 0 40.1n $&vdv ]
  alter @vwen[pwl] = [ 0 $&vdv 1n $&vdv 1.1n 0 40n 0 40.1n $&vdv ]
  tran 5p 10n 0 50p
  meas tran tr_rise when v(a4)=$&half rise=1 > /dev/null
  meas tran tr_fall when v(a0)=$&half fall=1 > /dev/null
  meas tran tr_clk when v(clk)=$&half rise=1 > /dev/null
  meas tran tr_acc when v(wl7)=$&lo rise=1 > /dev/null
  meas tran tr_up when v(wl7)=$&hi rise=1 > /dev/null
  meas tran tr_down when v(wl7)=$&hi fall=1 > /dev/null
  meas tran tr_off when v(wl7)=$&lo fall=1 > /dev/null
  meas tran tr_endn when v(wl_en1)=$&half fall=1 > /dev/null
  meas tran tr_wlen when v(wl_en1)=$&half rise=1 > /dev/null
  let skew = tr_rise - tr_fall
  let t_clk = tr_clk
  let t_acc = tr_acc
  let t_up = tr_up
  let t_down = tr_down
  let t_endn = tr_endn
  let t_wlen = tr_wlen
  let t_stop = tr_off + 0.3n
  if t_stop lt tclk_src + 1.8n
    let t_stop = tclk_src + 1.8n
  end

  * Searches: 0 address setup, 1 address hold, 2 data setup, 3 data hold,
  * 4 wen setup, 5 wen hold. x is the lead of the searched edge before the
  * clock source's rise for setup, its lag after it for hold. The passing
  * end starts at 1 ns and the failing one at -0.5 ns; nine halvings of
  * 1.5 ns leave 2.9 ps. Two more runs try an end that the halvings never
  * reached, and count in search_open if it does not hold. The sources are
  * altered in place: alterparam would need a reset, about 0.5 s a run.
  let kk = 0
  while kk lt 6
    let good = 1.0n
    let bad = -0.5n
    let seen_good = 0
    let seen_bad = 0
    let it = 0
    while it lt steps + 2
      let runit = 1
      let x = (good + bad) / 2
      if it eq steps
        let runit = 1 - seen_good
        let x = good
      end
      if it eq steps + 1
        let runit = 1 - seen_bad
        let x = bad
      end
      if runit gt 0.5
        * each group starts at its new value (s = 1) and holds it, but a
        * setup search's group starts at the old one and moves at t1, and
        * a hold search's moves back at t2
        let sa = 1 - (kk eq 0)
        let sd = 1 - (kk eq 2)
        let sw = 1 - (kk eq 4)
        let t1a = 1n
        let t2a = after
        let t1d = 1n
        let t2d = after
        let t1w = 1n
        let t2w = after
        if kk eq 0
          let t1a = tclk_src - x
        end
        if kk eq 1
          let t2a = tclk_src + x
        end
        if kk eq 2
          let t1d = tclk_src - x
        end
        if kk eq 3
          let t2d = tclk_src + x
        end
        if kk eq 4
          let t1w = tclk_src - x
        end
        if kk eq 5
          let t2w = tclk_src + x
        end
        * falling edges move later by the skew; each input has a rising
        * and a falling edge, so the shifted pair of times is made too
        let t1ae = t1a + edge
        let t2ae = t2a + edge
        let t1de = t1d + edge
        let t2de = t2d + edge
        let t1we = t1w + edge
        let t2we = t2w + edge
        let t1as = t1a + skew
        let t1ase = t1as + edge
        let t2as = t2a + skew
        let t2ase = t2as + edge
        let t1ds = t1d + skew
        let t1dse = t1ds + edge
        let t2ds = t2d + skew
        let t2dse = t2ds + edge
        * first levels of the inputs whose new value is high (lh) or low (ll)
        let lh = sa * vdv
        let ll = (1 - sa) * vdv
        alter @va4[pwl] = [ 0 $&lh $&t1a $&lh $&t1ae $&vdv $&t2as $&vdv $&t2ase 0 ]
        alter @va1[pwl] = [ 0 $&lh $&t1a $&lh $&t1ae $&vdv $&t2as $&vdv $&t2ase 0 ]
        alter @va0[pwl] = [ 0 $&ll $&t1as $&ll $&t1ase 0 $&t2a 0 $&t2ae $&vdv ]
        let lh = sd * vdv
        let ll = (1 - sd) * vdv
        alter @vd3[pwl] = [ 0 $&lh $&t1d $&lh $&t1de $&vdv $&t2ds $&vdv $&t2dse 0 ]
        alter @vd2[pwl] = [ 0 $&ll $&t1ds $&ll $&t1dse 0 $&t2d 0 $&t2de $&vdv ]
        alter @vd1[pwl] = [ 0 $&lh $&t1d $&lh $&t1de $&vdv $&t2ds $&vdv $&t2dse 0 ]
        alter @vd0[pwl] = [ 0 $&ll $&t1ds $&ll $&t1dse 0 $&t2d 0 $&t2de $&vdv ]
        let ll = (1 - sw) * vdv
        alter @vwen[pwl] = [ 0 $&ll $&t1w $&ll $&t1we 0 $&t2w 0 $&t2we $&vdv ]
        tran 5p $&t_stop 0 200p

        * no other wordline above 10% of vdd at any time
        let okv = 1
        foreach wq wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
          let okv = okv * (vecmax(v($wq)) lt lo)
        end

        * row 7 rises once, falls once, and is above 90% of vdd over the
        * nominal write's pulse less 50 ps at each end
        let nlast = length(time) - 1
        let nprev = nlast - 1
        let above = v(wl7) gt hi
        let ncross = mean(abs(above[1,$&nlast] - above[0,$&nprev])) * nlast
        let okv = okv * (ncross gt 1.5) * (ncross lt 2.5)
        let win = (time ge (t_up + slack)) * (time le (t_down - slack))
        let okv = okv * (vecmin(v(wl7) * win + vdv * (1 - win)) gt hi)

        * from row 7's start (10% of vdd) to the write's end, select 2 is
        * on and the others are off, on both sides of the mux
        let win = (time ge t_acc) * (time le t_endn)
        let okv = okv * (vecmin(v(sel2) * win + vdv * (1 - win)) gt hi)
        let okv = okv * (vecmax(v(sel_n2) * win) lt lo)
        let win = time ge t_acc
        foreach sq sel0 sel1 sel3
          let okv = okv * (vecmax(v($sq) * win) lt lo)
        end
        foreach sq sel_n0 sel_n1 sel_n3
          let okv = okv * (vecmin(v($sq) * win + vdv * (1 - win)) gt hi)
        end

        * Latched values of the moving inputs, both outputs of a4, a1 and
        * a0, each turned so that its new value is high. Each
        * is within 10% of vdd of that rail throughout, or, where the
        * setup search starts it at the old value, crosses 50% once, is
        * past it from the wordline enable's rise on, and ends within 10%.
        let h_d3 = v(d3_l)
        let h_d2 = vdv - v(d2_l)
        let h_d1 = v(d1_l)
        let h_d0 = vdv - v(d0_l)
        let h_wr = v(write)
        let h_rd = vdv - v(read)
        let h_a4 = v(a4_l)
        let h_a4n = vdv - v(a4_ln)
        let h_a1 = v(a1_l)
        let h_a1n = vdv - v(a1_ln)
        let h_a0 = vdv - v(a0_l)
        let h_a0n = v(a0_ln)
        let win = time ge t_wlen
        foreach hq h_d3 h_d2 h_d1 h_d0 h_wr h_rd h_a4 h_a4n h_a1 h_a1n h_a0 h_a0n
          let hv = $hq
          let above = hv gt half
          let ncross = mean(abs(above[1,$&nlast] - above[0,$&nprev])) * nlast
          let setup_ok = (ncross gt 0.5) * (ncross lt 1.5) * (hv[$&nlast] gt hi)
          let setup_ok = setup_ok * (vecmin(hv * win + vdv * (1 - win)) gt half)
          let hold_ok = vecmin(hv) gt hi
          let okv = okv * ((setup_ok + hold_ok) gt 0.5)
        end

        if okv gt 0.5
          let good = x
          let seen_good = 1
          set goodplot = $curplot
        else
          let bad = x
          let seen_bad = 1
        end
        if it eq steps
          let searches_open = searches_open + (1 - okv)
        end
        if it eq steps + 1
          let searches_open = searches_open + okv
        end
      end
      let it = it + 1
    end

    * The figure from the last passing run's pins. The group's pins cross
    * 50% within a few ps of each other, and every bit met its own limit in
    * that run, so the earliest crossing bounds setup and the latest bounds
    * hold. Where no run passed, the figure is the range's passing end and
    * search_open counts it.
    let fig_setup = 1e12 * good
    let fig_hold = 1e12 * good
    if seen_good gt 0.5
      setplot $goodplot
      if kk lt 2
        meas tran p1 when v(a4)=$&half cross=1 > /dev/null
        meas tran p2 when v(a1)=$&half cross=1 > /dev/null
        meas tran p3 when v(a0)=$&half cross=1 > /dev/null
        let p4 = p3
      end
      if (kk eq 2) + (kk eq 3)
        meas tran p1 when v(d3)=$&half cross=1 > /dev/null
        meas tran p2 when v(d2)=$&half cross=1 > /dev/null
        meas tran p3 when v(d1)=$&half cross=1 > /dev/null
        meas tran p4 when v(d0)=$&half cross=1 > /dev/null
      end
      if kk gt 3
        meas tran p1 when v(wen)=$&half cross=1 > /dev/null
        let p2 = p1
        let p3 = p1
        let p4 = p1
      end
      let t_first = p1
      let t_last = p1
      foreach pq p2 p3 p4
        if $pq lt t_first
          let t_first = $pq
        end
        if $pq gt t_last
          let t_last = $pq
        end
      end
      let fig_setup = 1e12 * (t_clk - t_first)
      let fig_hold = 1e12 * (t_last - t_clk)
    end
    if kk eq 0
      let fig_sa = fig_setup
    end
    if kk eq 1
      let fig_ha = fig_hold
    end
    if kk eq 2
      let fig_sd = fig_setup
    end
    if kk eq 3
      let fig_hd = fig_hold
    end
    if kk eq 4
      let fig_sw = fig_setup
    end
    if kk eq 5
      let fig_hw = fig_hold
    end
    let kk = kk + 1
  end

  setplot const
  let setup_address_ps = fig_sa
  let hold_address_ps = fig_ha
  let setup_data_ps = fig_sd
  let hold_data_ps = fig_hd
  let setup_wen_ps = fig_sw
  let hold_wen_ps = fig_hw
  let search_open = searches_open
  print setup_address_ps hold_address_ps setup_data_ps hold_data_ps
  print setup_wen_ps hold_wen_ps search_open
end
.endc
.end
