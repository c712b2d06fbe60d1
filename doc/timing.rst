Read and write timing
=====================

The timing chain of FLEST counts like inverter stages from the dummy
wordline, and everything that ends a read or a write is taken from a tap of
that chain. One phase generator in the chain makes phase S, phase L and the
read strobe for the four slices, and each slice buffers them locally. An
isolation pair in each slice cuts the sense nodes off the data lines on
that slice's own phase S. Figures on this page are nominal runs with the
drawn slice's extraction and ``trtol=1``, ``signoff sim`` on commit
e6f8926 for the five corners and ``tools/crossings.py`` for the crossings,
unless a figure says otherwise. That commit loads the benches' phase trunks
as the macro's four drawn slices do, on the circuit of commit 9bbc2d9.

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
   * - ``wl_en``
     - ``ck_late_n`` falls, two inverters after ``ck_n``
     - the end selector's output, through a wide nor2
   * - ``dummy_en``
     - with ``wl_en``, from a nor2 of ``ck_late_n``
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
row select and ``wl_en`` followed by the inverter that drives the wordline.
The two inverters in front of ``wl_en`` keep it low until a row select taken
by the latches at their last moment has settled, so that a write to row 7
after row 3 never opens row 3.

The dummy row is a quarter of a row: two cells with their supply and
bitlines on vss, the chain's first gate and 2 fF of wire, on a quarter of a
row driver enabled by ``dummy_en``. Its wordline crosses 50% within -20 to
+30 ps of the real one at the five corners (column bench, dummy_lead_ps)
and stays high until the clock falls.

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
one inv4 beside the chain, whose output is a tap line, so a chain node
carries the same load whatever the mode.

.. list-table::
   :header-rows: 1

   * - Mode
     - Tap line (phase S and wordline end)
   * - normal read
     - ``tap_normal``, buffered from s7
   * - test read (tm high)
     - ``tap_test``, buffered from s1
   * - write (tm ignored)
     - ``tap_write``, buffered from s13; no phase S

The end selector and the phase selector are the same transmission-gate
cell, fed from the same tap lines. The phase selector has vss on its write
input, so no phase S fires in a write. Its output and the precharge chain's
second inverter (the clock delayed by two gates) go to a wide nand2, whose
output is the phase-S trunk. Phase L is a nand2 of that trunk delayed by
eight inverters and ``ck``, so the head switch is also on while the clock
is low, and the strobe trunk is a nand2 of phase L and ``ck``. Each slice
has one unit inverter on each trunk, and an inv4 for the isolation pair.

The read's end
--------------

The isolation pair turns off 10 to 23 ps after phase S (the column bench's
mux_off_ps, taken where its gate reaches two thirds of vdd), which
is under a tenth of each corner's test window. The wordline ends later,
through the end selector, ``wl_en`` (70 fF on all 16 row drivers) and the
row driver: 95 to 182 ps after phase S. The selected bitline and the
twelve half-selected ones keep falling for that time. This stays in
signoff/pending.

.. list-table:: Column bench, first normal read
   :header-rows: 1

   * - Corner
     - Wordline end after phase S (ps)
     - Isolation off after phase S (ps)
     - Test window (ps)
     - Lowest selected, half-selected bitline (V)
     - Head above vdd before phase L (mV)
   * - typ
     - 115
     - 13
     - 510
     - 1.25, 0.66
     - 39
   * - slow_cold
     - 182
     - 15
     - 1076
     - 0.73, 0.15
     - 59
   * - slow_hot
     - 179
     - 22
     - 875
     - 1.08, 0.65
     - 33
   * - write_cold
     - 159
     - 21
     - 787
     - 1.00, 0.36
     - 35
   * - disturb_hot
     - 101
     - 10
     - 440
     - 1.37, 0.87
     - 43

Share of the split
------------------

The test window is the fixed part alone (s1, its tap buffer, the selector,
the phase-S nand2 and the local inverter), and the normal window adds six
chain stages. The share of the test split in the normal one is (k d + F) /
(N d + F), with k and N the taps in stages and F the fixed part. The
isolation pair's inv4 on the phase-S trunk lengthened F, and with the normal
tap at s5 the share reached 56.7 to 58.6%, so the tap moved to s7.

.. list-table:: Column bench, nominal, slice extracted
   :header-rows: 1

   * - Corner
     - Normal split (mV)
     - Test split (mV)
     - Share (%)
     - Sense split, normal and test (mV)
   * - typ
     - 323 to 336
     - 165 to 170
     - 50.6 to 51.1
     - 197 to 202, 69 to 73
   * - slow_cold
     - 545 to 583
     - 266 to 278
     - 47.7 to 48.7
     - 258 to 261, 128 to 130
   * - slow_hot
     - 237 to 247
     - 125 to 127
     - 51.5 to 52.9
     - 158 to 161, 60 to 64
   * - write_cold
     - 350 to 368
     - 177 to 183
     - 49.8 to 50.5
     - 218 to 223, 87 to 89
   * - disturb_hot
     - 291 to 305
     - 153 to 154
     - 50.6 to 52.6
     - 168 to 177, 56 to 62
   * - ff, 1.95 V, -40 C
     - 415 to 436
     - 203 to 208
     - 47.8 to 48.8
     - 226 to 237, 73 to 78
   * - ff, 1.5 V, 105 C
     - 206 to 215
     - 108
     - 50.3 to 52.3
     - 127 to 130, 42 to 48

The smallest normal split among the locked corners is 237 mV at slow_hot.
The cold corners read larger splits than the hot ones on the same process,
because the cell's long pass gate gains more current at -40 C than the
chain's short-channel gates gain speed (doc/design_review.rst, V5).

The sense nodes reach only 38 to 49% of the bitlines' test split by phase
S, because the split crosses the mux and the isolation pair onto the data
lines' 15 fF of drawn wire and the sense nodes' 9.4 fF. The least test
sense split, and so dV0, is set by that transfer.

Note that a test-mode read at a cold tester puts more split on the latch
than a normal read of the same part at 1.5 V and 105 C (266 mV of test split
at slow_cold against 237 mV of normal split at slow_hot). The screen is
therefore run at 1.5 V and the hottest temperature that the tester reaches.

Gap
---

The chain's gap (phase S to phase L at MP6) must exceed the regeneration
time that the gap bench simulates at dV0 by at least 10% of the gap. dV0 is
23 mV, the least test sense split of the first build of this read path
(36 mV at the ff crossing at 1.5 V and 105 C) less three offset sigma of
4.3 mV; it stays below the least test sense split that the benches give
now (42 mV at that crossing, 56 mV among the locked corners at
disturb_hot). The gap bench scales its sources by the transfer that
two trial reads find, so the sense nodes hold 22.5 mV at phase S at every
corner. Once isolated, the two sense nodes fall together to about 0.75 V
before their difference grows (doc/failures.rst), so the need is several
times tdN, and the gap has eight inverters. Phase L's nand2 is a unit gate
on a trunk of 46 fF, so the gap is longer still, 1.4 to 4.4 times the need.

.. list-table:: Gap bench, nominal, slice extracted
   :header-rows: 1

   * - Corner
     - Gap (ps)
     - Needed (ps)
     - Slack (ps)
     - tdN (ps)
   * - typ
     - 748
     - 395
     - 353
     - 137
   * - slow_cold
     - 1603
     - 366
     - 1236
     - 152
   * - slow_hot
     - 1277
     - 653
     - 624
     - 243
   * - write_cold
     - 1196
     - 356
     - 841
     - 144
   * - disturb_hot
     - 640
     - 460
     - 180
     - 144
   * - ff, 1.95 V, -40 C
     - 564
     - 255
     - 308
     - 89
   * - ff, 1.5 V, 105 C
     - 813
     - 523
     - 290
     - 190

The table comes from ``signoff sim`` of the gap bench at the five locked
corners and tools/crossings.py at the two crossings, on the tree whose
replica has the pair's length (doc/failures.rst, Gap bench's replica
shorter than the pair). The specification's formula, printed beside these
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
     - 0.12
     - 0.16
   * - ck_n to ck_late_n (2 inverters)
     - 0.40
     - 0.29
     - 0.26
   * - ck_late_n to wl_en (wide nor2, 16 rows)
     - 0.35
     - 0.32
     - 0.23
   * - wl_en to wordline 50% (nand2, inverter)
     - 0.50
     - 0.51
     - 0.41
   * - window, wordline to phase S
     - 1.40
     - 1.38
     - 1.16
   * - gap, phase S to phase L
     - 0.50
     - 1.61
     - 1.28
   * - phase L to strobe (nand2, local inverter)
     - 0.35
     - 0.63
     - 0.57
   * - strobe to q (output latch)
     - 0.30
     - 0.59
     - 0.54
   * - total, column bench
     - 4.05
     - 5.46
     - 4.61
   * - macro clk to q, with clock buffers and latches, against 5.0 ns
     - 4.50
     - 5.55
     - 4.75

The macro's figures are the CI run of commit 9bbc2d9 (worst of both
patterns). The gap and the strobe take 2.2 ns at slow_cold, because the
unit nand2s that drive the phase-L and strobe trunks each carry the four
slices (46 and 35 fF), and that puts the macro over the 5.0 ns aim, though
under the specification's 6 ns. Wider drivers there are the next step for
access.

Precharge
---------

The bitline precharge devices are at minimum width. They restore a bitline
that a write took to ground to 90% of vdd 2.72 ns after the clock falls at
slow_cold (the write bench's precharge_restore_ps), within the 10 ns low
phase.

Crossings
---------

Run once outside CI with ``make crossings`` (tools/crossings.py), which takes
each bench's deck from ``signoff sim`` at typ and swaps its process, supply and
temperature, R and C low. Nominal, slice extracted; the column, gap and
write benches on commit e6f8926, the race bench on commit 9bbc2d9 (its deck
did not change).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ff, 1.95 V, -40 C
     - ff, 1.5 V, 105 C
   * - column
     - normal split, bitline (mV)
     - 415 to 436
     - 206 to 215
   * - column
     - test share (%)
     - 47.8 to 48.8
     - 50.3 to 52.3
   * - column
     - failed reads, normal and test
     - 0, 0
     - 0, 0
   * - column
     - wordline end, isolation off after phase S (ps)
     - 89, 9
     - 142, 19
   * - column
     - head above vdd (mV)
     - 38
     - 28
   * - write
     - least write margin (ps)
     - 440
     - 452
   * - gap
     - gap, needed, slack (ps)
     - 564, 228, 336
     - 813, 455, 358
   * - race
     - old row's peak (% of vdd)
     - 0.04
     - not run
   * - macro, pattern 0
     - bit errors, access
     - not run on this design
     - not run on this design

The macro's crossings and the race bench's hot crossing have not been run
since the read-energy change; the macro's last crossings (0 bit errors,
1.92 and 3.00 ns) were on the design before it. No block failed at the crossings that were run, so no
crossing became a row.
