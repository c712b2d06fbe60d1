Read and write timing
=====================

The timing chain of FLEST counts like inverter stages from the dummy
wordline, and everything that ends a read or a write is taken from a tap of
that chain. One phase generator in the chain makes phase S, phase L and the
read strobe for the four slices, and each slice buffers them locally. An
isolation pair in each slice cuts the sense nodes off the data lines on
that slice's own phase S. Figures on this page are nominal runs with the
drawn slice's extraction and ``trtol=1``, ``signoff sim`` at the five
corners on commit b0fa22e, unless a figure says otherwise.

Clock and wordline enable
-------------------------

The gated clock is ``ck_n``, a nand2 of the buffered clock and the latched
chip enable, and ``ck``, an inv4 of it. Every timing signal takes the one of
the pair that fits it:

.. list-table::
   :header-rows: 1

   * - Signal
     - Rises (turns on)
     - Falls (turns off)
   * - ``wl_en0`` to ``wl_en3``, one a predecode group
     - the group's ``late_n`` falls: a nand2 of ``late`` (an inv4 of
       ``ck_n``) and the group select
     - the end selector's output, through the group's nor2
   * - ``dummy_en``
     - with ``wl_en``, through a nand2 and a nor2 like a group's
     - the clock falls
   * - ``pre_n`` (precharge off when high)
     - two gates after ``ck`` rises
     - six gates after ``ck`` falls, after phase S and phase L drop
   * - phase S (``saen``, each slice)
     - three gates after the phase-S tap (selector, wide nand2, local inverter)
     - four gates after ``ck`` falls
   * - isolation (``isolate``, each slice)
     - with phase S, on its own local inv4
     - with phase S
   * - phase L (``sap_n``, each slice, active low)
     - eight inverters and a nand2 after phase S's trunk
     - stays on while the clock is low
   * - strobe (each slice)
     - a nand2 after phase L
     - two gates after ``ck`` falls, before phase S drops

Each row has a nor2 of its two predecode lines, which settles while the
input latches are transparent, and its wordline driver is a nand2 of that
row select and its group's ``wl_en`` followed by the inverter that drives
the wordline. The groups are the four rows of each a[5:4] predecode line,
and an inverter of that line is the group select that the timing chain
takes, so ``wl_en`` reaches only the selected group's four row drivers
(about 23 fF at the farthest group, against 70 fF on all 16). The inv4 and
the group's nand2 in front of the nor2 keep ``wl_en`` low until a row
select taken by the latches at their last moment has settled, so that a
write to row 7 after row 3, which are in different groups, never opens
row 3.

Every group's ``wl_en`` carries the farthest group's 10 fF of wire, folded
where the group lies nearer, because phase S is timed from the one dummy
enable, which is loaded as that group. Each group's wordline then opens and
closes against phase S alike.

The dummy row is a quarter of a row: two cells with their supply and
bitlines on vss, the chain's first gate and 2 fF of wire, on a quarter of a
row driver enabled by ``dummy_en``. ``dummy_en`` carries a group's load
(22 fF and the dummy driver) on a group's gates, so its wordline crosses
50% within -11 to +21 ps of the real one at the five corners (column bench,
dummy_lead_ps) and stays high until the clock falls.

Column selects
--------------

The mux's PMOS selects are a static decode of the latched a[1:0] (a wide
nand2 each), so a select moves only when the address does, while the input
latches are transparent, and reads pass the PMOS alone. The select is open
5.6 ns (typ) and 6.1 ns (slow_cold) before the wordline rises in the column
bench. The NMOS selects are a nor2 of that decode and the latched write, so
they rise in writes only, ahead of the write's clock. The write driver sits
on the data lines on the mux's side of the isolation pair and is enabled by
``we``, which rises with ``wl_en`` and falls at the write tap.

Timing chain
------------

The chain is 13 inverters, s1 to s13, driven by the dummy wordline; s1 is an
inv4, s8 is a nand2 with the latched write, so the chain past the normal tap
runs in writes only, and the rest are unit inverters. Each tap node drives
one gate beside the chain, whose output is a tap line, so a chain node
carries the same load whatever the mode. The test tap's gate is a nand2
with tm, whose pull-up on s1 is the inv4's, so the test tap line stays high
in normal reads and writes.

.. list-table::
   :header-rows: 1

   * - Mode
     - Phase S
     - Wordline end
   * - normal read
     - ``tap_normal``, buffered from s7
     - ``tap_end``, buffered from s5
   * - test read (tm high)
     - ``tap_test``, gated from s1
     - ``tap_test``
   * - write (tm ignored)
     - none
     - ``tap_write``, buffered from s13

The end selector and the phase selector are the same transmission-gate
cell. In a normal read the wordline end is taken two stages ahead of phase
S, for the end's own path through the group's nor2, ``wl_en`` and the row
driver; test mode has no earlier tap, so there the end follows phase S's
tap line. The phase selector has vss on its write
input, so no phase S fires in a write. Its output and the precharge chain's
second inverter (the clock delayed by two gates) go to a wide nand2, whose
output is the phase-S trunk. Phase L is a nand2 of that trunk delayed by
eight inverters and ``ck``, so the head switch is also on while the clock
is low, and the strobe trunk is a nand2 of phase L and ``ck``. Each slice
has one unit inverter on each trunk, and an inv4 for the isolation pair.

The read's end
--------------

The isolation pair turns off 11 to 22 ps after phase S (the column bench's
mux_off_ps, taken where its gate reaches two thirds of vdd), which
is under a tenth of each corner's test window. The wordline ends later,
34 to 83 ps after phase S, though its tap is two stages ahead of phase S's.
The selected bitline and the twelve half-selected ones keep falling for
that time. This stays in signoff/pending. In test reads the end follows
phase S's tap and the wordline falls 116 to 273 ps after phase S.

.. list-table:: Column bench, first normal read
   :header-rows: 1

   * - Corner
     - Wordline end after phase S (ps)
     - Isolation off after phase S (ps)
     - Test window (ps)
     - Lowest selected, half-selected bitline (V)
     - Head above vdd before phase L (mV)
   * - typ
     - 48
     - 13
     - 548
     - 1.30, 0.79
     - 26
   * - slow_cold
     - 83
     - 15
     - 1175
     - 0.86, 0.23
     - 44
   * - slow_hot
     - 70
     - 22
     - 970
     - 1.10, 0.72
     - 23
   * - write_cold
     - 69
     - 21
     - 879
     - 1.05, 0.44
     - 24
   * - disturb_hot
     - 34
     - 11
     - 464
     - 1.41, 1.01
     - 31

Share of the split
------------------

The test window is the fixed part alone (s1, its tap buffer, the selector,
the phase-S nand2 and the local inverter), and the normal window adds six
chain stages. The share of the test split in the normal one is (k d + F) /
(N d + F), with k and N the taps in stages and F the fixed part. The
isolation pair's inv4 on the phase-S trunk lengthened F, and with the normal
tap at s5 the share reached 56.7 to 58.6%, so the tap moved to s7. The ff
rows are ``make crossings`` (tools/crossings.py) on the same tree.

.. list-table:: Column bench, nominal, slice extracted
   :header-rows: 1

   * - Corner
     - Normal split (mV)
     - Test split (mV)
     - Share (%)
     - Sense split, normal and test (mV)
   * - typ
     - 321 to 334
     - 169 to 173
     - 51.8 to 52.5
     - 194 to 201, 68 to 72
   * - slow_cold
     - 527 to 565
     - 272 to 282
     - 50.0 to 51.5
     - 253 to 258, 132 to 134
   * - slow_hot
     - 242 to 251
     - 130 to 132
     - 52.5 to 53.6
     - 161 to 164, 64 to 67
   * - write_cold
     - 356 to 377
     - 187 to 192
     - 50.8 to 52.6
     - 223 to 231, 93 to 97
   * - disturb_hot
     - 288 to 301
     - 153 to 156
     - 51.9 to 53.3
     - 166 to 175, 55 to 62
   * - ff, 1.95 V, -40 C
     - 404 to 420
     - 203 to 209
     - 49.8 to 50.3
     - 219 to 231, 70 to 75
   * - ff, 1.5 V, 105 C
     - 206 to 215
     - 110
     - 50.9 to 53.6
     - 125 to 129, 43 to 50

The column bench's row hangs on ``wl_en3``, the farthest group. The share
bench (benches/share.sp) reads the whole macro at words 5 and 6 of row 1, in
the nearest group, and words 61 and 62 of row 15, which hold the same data
in the same columns (0 on column 1, 1 on column 2), and its row
test_share_groups holds each word's share at every corner. In the CI run of
commit 674a227 the two rows agree within 0.7 points:

.. list-table:: Share bench, whole macro, nominal, slice extracted
   :header-rows: 1

   * - Corner
     - Normal split (mV)
     - Test split (mV)
     - Share, words 5 and 6 (%)
     - Share, words 61 and 62 (%)
   * - typ
     - 347 to 356
     - 184 to 196
     - 52.8, 55.1
     - 52.7, 55.2
   * - slow_cold
     - 597 to 607
     - 310 to 316
     - 52.0, 52.4
     - 51.4, 51.7
   * - slow_hot
     - 260 to 268
     - 140 to 150
     - 53.8, 56.2
     - 54.0, 56.2
   * - write_cold
     - 384 to 392
     - 204 to 213
     - 53.2, 54.3
     - 52.8, 54.3
   * - disturb_hot
     - 312 to 326
     - 167 to 182
     - 53.1, 55.9
     - 53.6, 56.2

The smallest normal split among the locked corners is 242 mV at slow_hot.
The cold corners read larger splits than the hot ones on the same process,
because the cell's long pass gate gains more current at -40 C than the
chain's short-channel gates gain speed (doc/design_review.rst, V5).

The sense nodes reach only 35 to 52% of the bitlines' test split by phase
S, because the split crosses the mux and the isolation pair onto the data
lines' 15 fF of drawn wire and the sense nodes' 9.4 fF. The least test
sense split, and so dV0, is set by that transfer.

Note that a test-mode read at a cold tester puts more split on the latch
than a normal read of the same part at 1.5 V and 105 C (272 mV of test split
at slow_cold against 242 mV of normal split at slow_hot). The screen is
therefore run at 1.5 V and the hottest temperature that the tester reaches.

Gap
---

The chain's gap (phase S to phase L at MP6) must exceed the regeneration
time that the gap bench simulates at dV0 by at least 10% of the gap. dV0 is
23 mV, the least test sense split of the first build of this read path
(36 mV at the ff crossing at 1.5 V and 105 C) less three offset sigma of
4.3 mV; it stays below the least test sense split that the benches give
now (43 mV at that crossing, 55 mV among the locked corners at
disturb_hot). The gap bench scales its sources by the transfer that
two trial reads find, so the sense nodes hold 22.5 mV at phase S at every
corner. Once isolated, the two sense nodes fall together to about 0.75 V
before their difference grows (doc/failures.rst), so the need is several
times tdN, and the gap has eight inverters. Phase L's nand2 is a unit gate
on a trunk of 46 fF, so the gap is longer still, 1.4 to 4.3 times the need.

.. list-table:: Gap bench, nominal, slice extracted
   :header-rows: 1

   * - Corner
     - Gap (ps)
     - Needed (ps)
     - Slack (ps)
     - tdN (ps)
   * - typ
     - 754
     - 405
     - 348
     - 140
   * - slow_cold
     - 1614
     - 377
     - 1236
     - 154
   * - slow_hot
     - 1286
     - 669
     - 617
     - 247
   * - write_cold
     - 1204
     - 367
     - 837
     - 146
   * - disturb_hot
     - 645
     - 468
     - 176
     - 145
   * - ff, 1.95 V, -40 C
     - 568
     - 263
     - 305
     - 90
   * - ff, 1.5 V, 105 C
     - 819
     - 533
     - 286
     - 192

The table comes from ``signoff sim`` of the gap bench at the five locked
corners and tools/crossings.py at the two crossings, with the replica at
the pair's length (doc/failures.rst, Gap bench's replica shorter than the
pair). The specification's formula, printed beside these
as gap_formula_ps, gives 973 to 1318 ps at the locked corners, because its PMOS term takes the high node's droop at phase
L (583 to 1140 mV here) as VDD less VPR. The droop itself depends on the
gap, so the formula is not a fixed target here, and the row gap_slack
holds the chain's gap against the simulated need (doc/design_review.rst,
V4).

Read timing budget
------------------

Stage by stage from clk to q in a normal read, at the slow corners. The
simulated figures are the column bench's first read, whose clock comes from
a bench driver without the macro's clock buffers and input latches. The
macro's own clk-to-q is in the last line.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (ns)
     - slow_cold (ns)
     - slow_hot (ns)
   * - clk to ck_n (nand2)
     - 0.25
     - 0.14
     - 0.19
   * - ck_n to the group's late_n (inv4, nand2)
     - 0.40
     - 0.24
     - 0.22
   * - late_n to wl_en (the group's nor2, 4 rows)
     - 0.35
     - 0.39
     - 0.27
   * - wl_en to wordline 50% (nand2, inverter)
     - 0.50
     - 0.54
     - 0.43
   * - window, wordline to phase S
     - 1.40
     - 1.35
     - 1.17
   * - gap, phase S to phase L
     - 0.50
     - 1.62
     - 1.30
   * - phase L to strobe (nand2, local inverter)
     - 0.35
     - 0.63
     - 0.56
   * - strobe to q (output latch)
     - 0.30
     - 0.59
     - 0.54
   * - total, column bench
     - 4.05
     - 5.51
     - 4.67
   * - macro clk to q, with clock buffers and latches, against 5.0 ns
     - 4.50
     - 5.66
     - 4.85

The macro's figures are the CI run of commit 674a227 (worst of both
patterns); they were 5.55 and 4.75 ns in the CI run of commit 9bbc2d9,
before wl_en was gated by group, which made the column bench 50 ps slower
at slow_cold. The gap and the strobe take 2.2 ns at slow_cold, because the
unit nand2s that drive the phase-L and strobe trunks each carry the four
slices (46 and 35 fF), and that puts the macro over the 5.0 ns aim, though
under the specification's 6 ns. Wider drivers there are the next step for
access.

Precharge
---------

The bitline precharge devices are at minimum width. They restore a bitline
that a write took to ground to 90% of vdd 2.81 ns after the clock falls at
slow_cold (the write bench's precharge_restore_ps), within the 10 ns low
phase.

Crossings
---------

Run once outside CI with ``make crossings`` (tools/crossings.py), which takes
each bench's deck from ``signoff sim`` at typ and swaps its process, supply and
temperature, R and C low. Nominal, slice extracted, on commit b0fa22e.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ff, 1.95 V, -40 C
     - ff, 1.5 V, 105 C
   * - column
     - normal split, bitline (mV)
     - 404 to 420
     - 206 to 215
   * - column
     - test share (%)
     - 49.8 to 50.3
     - 50.9 to 53.6
   * - column
     - failed reads, normal and test
     - 0, 0
     - 0, 0
   * - column
     - wordline end, isolation off after phase S (ps)
     - 36, 8
     - 78, 20
   * - column
     - dummy wordline's lead (ps)
     - 10
     - 39
   * - column
     - head above vdd (mV)
     - 23
     - 19
   * - write
     - least write margin (ps)
     - 554
     - 696
   * - gap
     - gap, needed, slack (ps)
     - 568, 263, 305
     - 819, 533, 286
   * - race
     - old row's peak (% of vdd)
     - 0.02
     - 0.03
   * - macro, pattern 0
     - bit errors, access
     - not run on this design
     - not run on this design

The macro's crossings have not been run since the read-energy change; its
last crossings (0 bit errors,
1.92 and 3.00 ns) were on the design before it. No block failed at the crossings that were run, so no
crossing became a row.
