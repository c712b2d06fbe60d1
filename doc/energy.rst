Read energy
===========

The energy bench (``make energy``, benches/energy.sp) gives each block its own
supply and reads four words that toggle q, then writes one and idles one
cycle, at typical (1.8 V, 27 C). A read is the mean of the last three reads,
each from its clock rise to the next. The schematic column is the design
before the slice was drawn (normal tap s5), with the default step control;
the extracted one the design before the read-energy change, ``signoff sim``
of the energy bench on commit 37e0df7 with ``trtol=1``, and the last column
the design as it stands, the same bench on commit b0fa22e.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (pJ)
     - Schematic (pJ)
     - Slice extracted (pJ)
     - Now, slice extracted (pJ)
   * - timing chain and phase drivers (with pre_n, wl_en and the tap lines)
     - 1.00
     - 2.37
     - 3.23
     - 2.25
   * - bitline precharge
     - 0.40
     - 0.84
     - 0.82
     - 0.62
   * - decoders, wordline drivers and the selected wordline
     - 0.45
     - 0.69
     - 0.72
     - 0.46
   * - sense amplifiers and write drivers
     - 0.30
     - 0.48
     - 0.80
     - 0.49
   * - output latches and q
     - 0.30
     - 0.36
     - 0.71
     - 0.53
   * - dummy row
     - 0.25
     - 0.26
     - 0.26
     - 0.08
   * - input latches and clock
     - 0.20
     - 0.20
     - 0.20
     - 0.23
   * - array cells
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - total, against 3.0 pJ
     - 2.90
     - 5.20
     - 6.73
     - 4.67

With the slice extracted, a write cycle takes 5.01 pJ and a clocked idle
cycle 0.11 pJ. Since then the benches' inputs change as the clock falls
instead of 5 ns before the rise (doc/run_time.rst), which gives 6.59 pJ a
read, 5.14 pJ a write and 0.12 pJ idle on the same bench, because the old
column's select reopens for a shorter time in the low phase. After the
read-energy change the bench gives 4.36 pJ a write and 0.12 pJ idle, and
4.34 pJ and 0.12 pJ on commit b0fa22e. Each idle figure is for the bench's
idle cycle, cen high with the address and data held. The input latches are
not gated by cen, so an idle cycle whose address or data moves also
switches the latches and the decoders behind them and takes more; no run
here measures it. The macro's own read_energy at typical is in the README's
results table. The row read_energy stays in signoff/pending after five
recorded attempts, each measured with the energy bench at typical on the
schematic (the first three with the default step control, the fourth with
``trtol=1``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Read energy (pJ)
   * - first build (macro, CI run of commit 39b2739)
     - none
     - 6.40
   * - 1
     - taps off the dummy-wordline chain, dummy cells on vss, phase S and phase L off before precharge, wl_en in the row driver
     - 5.58
   * - 2
     - unit inverters in the chain, lighter selectors and mux, no clock on the mux gate
     - 5.20
   * - 3
     - wl_en straight from the end selector, ending the wordline two gates sooner (not kept: the share reached 60.9% at disturb_hot)
     - 5.15
   * - 4
     - the read path of the read-energy plan (below), on the tree of commit 9bbc2d9
     - 3.58 (4.80 with the slice extracted)
   * - 5
     - wl_en gated by predecode group, the wordline end two stages ahead of phase S, the test tap line quiet in normal reads (below)
     - 4.67 with the slice extracted (not run on the schematic); the macro 4.49

By net
------

The energy bench also splits a read by net. Just before its transient the
deck runs ``tools/net_energy.py saves`` on the netlist that signoff
assembled in the run's folder (``run.sp`` and ``cells.spice``), so the drawn
slice comes from its extraction and the other blocks from their schematics.
The tool flattens it as ngspice does and finds each net's pull-ups: every
transistor whose channel runs onto the net from a supply that the bench
sums, or from a node between pfets in series that hangs from one (the nor2
stacks, the sense amplifier's head). Their currents and the nets' voltages
are saved, and the bench's post, ``tools/net_energy.py report``, takes reads
1 to 3 from clock rise to clock rise, as read_energy_pj does.

A pass device with a signal net at each end draws nothing from a supply,
so the charge it carries counts on the net whose pull-up supplied it. The
column mux's charge, for example, is on the bitlines, and the output of a
transmission-gate selector is part of its tap line.

Each net gets these figures, as the mean of the three reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - energy (pJ)
     - charge through the net's pull-ups times their supply voltage
   * - switched capacitance (fF)
     - that charge over the net's swing, so a net that rises twice in a
       read shows twice its capacitance (left blank below 10 mV of swing)
   * - swing (V)
     - the net's highest less its lowest voltage in the read, which
       overshoot can take a little over vdd

The groups are the table ``GROUPS`` at the top of the tool, written as
patterns of flat net names (``xcore.xslice*.dl``) and of the instance paths
of the pull-ups' cells (``xcore.xcol.*``). A net belongs to the first group
that matches it, so when the design renames a net or a block, that table is
the one place to edit. The drawn slice is flat, so its nets are matched by
name alone. What no group claims is printed as its own line, and the report
fails when all the nets together are more than 0.05 pJ away from the
bench's read_energy_pj.

Note that ngspice gives a BSIM4 channel current
(``@m.<path>.msky130_fd_pr__pfet_01v8[id]``) as a magnitude flowing from
the higher end of the channel to the lower, whichever terminal the netlist
calls the drain, so the tool takes the direction from the voltages at the
two ends. ngspice's ``save`` also takes at most 1000 words, so the deck
saves the vectors one at a time.

The read path of the read-energy plan
-------------------------------------

The fourth attempt takes the steps of the read-energy plan. One phase
generator in the timing chain (tap selector, phase S, an eight-stage gap,
phase L and the strobe) drives three trunks across the slices, and each
slice has a local inverter on each trunk. Phase S ends two gates after the
clock falls, so the strobe closes first. An isolation pair of 1.68/0.15
PMOS between the data lines and the sense nodes turns off on its own inv4
from the same trunk, 10 to 21 ps after phase S, so the latch regenerates on
about 20 fF and the bitlines stop near their split. The mux's PMOS selects
are a static decode of the latched a[1:0], and its NMOS selects add the
latched write. The bitline and sense-node precharge, the equalizers and MP4
and MP5 are at minimum width, the tail MN3 is 1 um, the head switch stays
on while the clock is low with a dummy on phase L that takes back its kick,
the dummy row is two cells on a quarter driver, and ck and pre_n are driven
by inv4. The sense nodes carry 9.4 and 9.8 fF of drawn wire.

The energy bench at typ, ``signoff sim signoff/flest.toml energy --corner
typ`` on commit 841312d (before) and on the tree of commit 9bbc2d9 (after),
with the slice extracted:

.. list-table::
   :header-rows: 1

   * - Group
     - Before (pJ)
     - After (pJ)
     - Budget (pJ)
   * - clock buffers and input latches
     - 0.206
     - 0.235
     - 0.20
   * - ck, ck_n and pre_n
     - 0.943
     - 0.561
     - 0.45
   * - chain, tap lines, wl_en and the wordline end
     - 1.167
     - 0.653
     - 0.35
   * - phase generation and the slices' phase buffers
     - 1.160
     - 1.109
     - 0.35
   * - column decoder and mux selects
     - 0.246
     - 0.170
     - 0.15
   * - row decoder, wordline and dummy wordline
     - 0.546
     - 0.367
     - 0.30
   * - bitlines and precharge
     - 0.824
     - 0.660
     - 0.30
   * - sense amplifiers and sense nodes
     - 0.794
     - 0.499
     - 0.30
   * - output latches and q
     - 0.703
     - 0.534
     - 0.40
   * - total (the bench's read_energy_pj)
     - 6.590 (6.589)
     - 4.788 (4.801)
     - 2.80

The largest nets after the change:

.. list-table::
   :header-rows: 1

   * - Net
     - Read energy (pJ)
     - Switched capacitance (fF)
     - Swing (V)
   * - xcore.pre_n
     - 0.335
     - 102.0
     - 1.824
   * - xcore.wl_en
     - 0.230
     - 69.5
     - 1.842
   * - xcore.wl0
     - 0.226
     - 69.2
     - 1.812
   * - xcore.phase_s_n
     - 0.194
     - 58.7
     - 1.838
   * - xcore.phase_l
     - 0.155
     - 46.2
     - 1.862
   * - xcore.xchain.tap_normal
     - 0.120
     - 35.6
     - 1.871
   * - xcore.strobe_n
     - 0.116
     - 35.2
     - 1.832
   * - xcore.dwl
     - 0.072
     - 22.0
     - 1.824
   * - xcore.clk_n
     - 0.068
     - 19.9
     - 1.890
   * - xcore.ck
     - 0.067
     - 20.0
     - 1.848

The same bench on the schematic gives 3.58 pJ, so the drawn slice adds
1.2 pJ, most of it on pre_n (41 fF on the schematic), the three phase trunks
and the local buffers' outputs. What remains against the budget: the phase
trunks and local buffers (phase_l carries the four head dummies), pre_n's
wire through each slice, wl_en to all 16 row drivers (gating it by group put
a gate on the wordline's path, doc/failures.rst), and the half-selected
bitlines, which keep falling to 0.66 V at typ because the wordline still
ends 144 ps after phase S. The macro's own read_energy at typ is 4.62 pJ
(pattern 0, the same tree).

Group enables and an earlier wordline end
-----------------------------------------

The fifth attempt gives each a[5:4] predecode group its own ``wl_en``, a
nand2 of the late clock and the group select and a nor2 with the wordline
end, so a read drives four row drivers' enables instead of 16. The dummy
row's enable goes through the same two gates with a group's load. In a
normal read the wordline end comes from s5, two stages ahead of phase S's
tap, so the wordline falls 34 to 83 ps after phase S instead of 95 to
182 ps, and the test tap line is a nand2 with tm that stays high in normal
reads. The same commit widens the amplifier's head dummy on phase L from
2.2 to 2.6 um (doc/timing.rst). The energy bench at typ on commit b0fa22e,
slice extracted, against the fourth attempt:

.. list-table::
   :header-rows: 1

   * - Group
     - Attempt 4 (pJ)
     - Attempt 5 (pJ)
     - Budget (pJ)
   * - clock buffers and input latches
     - 0.235
     - 0.235
     - 0.20
   * - ck, ck_n and pre_n
     - 0.561
     - 0.575
     - 0.45
   * - chain, tap lines, wl_en and the wordline end
     - 0.653
     - 0.553
     - 0.35
   * - phase generation and the slices' phase buffers
     - 1.109
     - 1.121
     - 0.35
   * - column decoder and mux selects
     - 0.170
     - 0.171
     - 0.15
   * - row decoder, wordline and dummy wordline
     - 0.367
     - 0.365
     - 0.30
   * - bitlines and precharge
     - 0.660
     - 0.625
     - 0.30
   * - sense amplifiers and sense nodes
     - 0.499
     - 0.485
     - 0.30
   * - output latches and q
     - 0.534
     - 0.534
     - 0.40
   * - total (the bench's read_energy_pj)
     - 4.788 (4.801)
     - 4.664 (4.670)
     - 2.80

The 70 fF of ``wl_en`` is gone from the largest nets; in its place are the
end's tap line (27 fF, which carries the four groups' nor2s) and the dummy
row's enable (27 fF, a group's load so that the dummy wordline keeps pace).
The half-selected bitlines now stop at 0.79 V at typ instead of 0.66 V.
The wider head dummy adds 1.6 fF to phase L's trunk. The macro's own
read_energy at typ is 4.49 pJ (pattern 0, ``signoff sim`` of the macro
bench on commit b0fa22e), against 4.62 pJ before. Most of the remaining
1.86 pJ over the budget is in the three phase trunks with the slices'
local buffers (0.77 pJ over), the bitlines (0.32 pJ
over) and pre_n's drawn wire (102 fF), which are the drawn slice's to
shorten in the plan's last step.

The saved currents cost no CPU that we could tell from the machine's noise.
In three pairs of runs side by side, ngspice took 245, 253 and 280 s of user
time on the bench with them and 309, 272 and 275 s on the bench without, and
the bench's own figures came out identical.
