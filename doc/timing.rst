Read and write timing
=====================

The timing chain of FLEST counts like inverter stages from the dummy
wordline, and everything that ends a read or a write is taken from a tap of
that chain through a short path. The first build took phase S from the fall
of the dummy wordline, about 1.1 ns of decoder and driver delay after its
tap at slow_cold, and that fixed delay sat in both windows. This page
describes the arrangement that replaced it. Figures are nominal runs with
the drawn slice's extraction and ``trtol=1`` on commit 37e0df7: the locked
corners from its clean-clone CI run, the crossings from
``tools/crossings.py``, unless a figure says otherwise.

Clock and wordline enable
-------------------------

The gated clock is ``ck_n``, a nand2 of the buffered clock and the latched
chip enable, and ``ck``, an inv8 of it. Every timing signal takes the one of
the pair that fits it:

.. list-table::
   :header-rows: 1

   * - Signal
     - Rises (turns on)
     - Falls (turns off)
   * - ``wl_en``
     - ``ck_late_n`` falls, two inverters after ``ck_n``
     - the end tap, through two inv4 and a wide nor2
   * - ``dummy_en``
     - with ``wl_en``, from its own quarter-size nor2 and quarter load
     - the clock falls
   * - mux select ``sel_n``
     - the chain's reset in the low phase
     - the end tap, one wide nand2 after ``end_n``
   * - ``pre_n`` (precharge off when high)
     - two gates after ``ck`` rises
     - six gates after ``ck`` falls, four after phase S and phase L drop
   * - phase S (``saen``)
     - two gates after the phase-S tap
     - two gates after ``ck`` falls
   * - phase L (``sap_n``, active low)
     - five gates after phase S
     - two gates after ``ck`` falls

The row decoder no longer gates the wordline. Each row has a nor2 of its
two predecode lines, which settles while the input latches are transparent,
and its wordline driver is a nand2 of that row select and ``wl_en``
followed by the inverter that drives the wordline. A wordline therefore
starts and ends through two gates. The two inverters in front of ``wl_en``
keep it low until a row select taken by the latches at their last moment has
settled, so that a write to row 7 after row 3 never opens row 3.

The dummy row has the same driver, enabled by ``dummy_en``, so the dummy
wordline rises with the real one (within 45 ps at every corner in the
column bench) but stays high until the clock falls. Behind the macro's real
decoder the dummy wordline comes later, 53 to 146 ps after row 7 in the
setup_hold bench's nominal write (146 ps at slow_cold, with capacitors for
the slices) and 33 ps after row 15 in a whole-macro read at typ. A later
dummy wordline lengthens the window, so the split grows and the access
with it; the model takes phase S from the dummy wordline for that reason. Its eight cells have their supply and bitlines
on vss, so they carry no current. All 16 of their access channels invert as
the wordline rises, like the low-side channels of a real row's 16 cells.

Timing chain
------------

The chain is 13 inverters, s1 to s13, driven by the dummy wordline; s1 is an
inv4 and the rest are unit inverters. Each tap node drives one inv4, whose
output is a tap line, so a chain node carries the same load whatever the
mode. The chain does not reset when the wordline ends, because the dummy
wordline stays up until the clock falls, so no latch holds phase S.

.. list-table::
   :header-rows: 1

   * - Mode
     - Tap line (phase S, wordline and mux end)
   * - normal read
     - ``tap_normal``, buffered from s7
   * - test read (tm high)
     - ``tap_test``, buffered from s1
   * - write (tm ignored)
     - ``tap_write``, buffered from s13; no phase S

The end selector in the chain and the phase-S selector in each slice are
the same transmission-gate cell, fed from the same tap lines. The slice's
selector has vss on its write input, so no phase S fires in a write. Its
output goes to a nand2 with ``ck`` and an inverter, whose output is phase S
on MN3. Phase L is a nand2 of phase S delayed by four inverters and ``ck``,
and the read strobe is a nor2 of phase L and ``ck_n`` followed by two
inverters.

The mux turns off 152 to 264 ps after phase S with the slice extracted
(the gap bench's mux_off_ps; 264 ps at slow_cold, 245 ps at slow_hot),
because its path drives the four slices' select lines, while phase S drives
one tail gate. The latch therefore regenerates against the selected bitline for that
time, which the gap bench includes.

Share of the split
------------------

The test window is the fixed part alone (s1, its tap buffer, the selector
and the phase-S gates), and the normal window adds six chain stages. With
unit stages and inv4 tap buffers both parts are made of lightly loaded
CMOS gates, and the share holds within 49.4 to 54.1% on the bitlines over
the five corners and both crossings (ff at 1.95 V and -40 C, ff at 1.5 V and
105 C). On the schematic, with its 3 fF data-line estimate, the normal tap
was s5; the drawn slice's 22.6 fF on each sense node raised the share by 6
to 8 points, and the tap moved to s7.

.. list-table:: Column bench, nominal, slice extracted
   :header-rows: 1

   * - Corner
     - Normal split (mV)
     - Test split (mV)
     - Share (%)
     - Sense split, normal and test (mV)
   * - typ
     - 316 to 359
     - 160 to 187
     - 50.6 to 51.9
     - 235 to 276, 96 to 122
   * - slow_cold
     - 578 to 648
     - 288 to 325
     - 49.8 to 50.2
     - 301 to 332, 167 to 195
   * - slow_hot
     - 235 to 269
     - 123 to 145
     - 52.4 to 53.8
     - 183 to 216, 81 to 102
   * - write_cold
     - 373 to 417
     - 190 to 218
     - 51.1 to 52.2
     - 268 to 301, 128 to 153
   * - disturb_hot
     - 276 to 318
     - 138 to 164
     - 50.0 to 51.4
     - 194 to 238, 75 to 100
   * - ff, 1.95 V, -40 C
     - 414 to 466
     - 204 to 234
     - 49.4 to 50.3
     - 286 to 340, 114 to 143
   * - ff, 1.5 V, 105 C
     - 211 to 244
     - 112 to 132
     - 53.0 to 54.1
     - 159 to 191, 70 to 89

The smallest normal split is 211 mV, at the ff crossing at 1.5 V and 105 C,
and among the locked corners 235 mV at slow_hot. The cold corners read
larger splits, about 2.4 times those at 105 C on the same process. Most of
it is the cell's long pass gate, whose mobility-limited current is 1.57
times higher at -40 C, while the chain's short-channel gates, and so the
window, change only 1.19 times (doc/design_review.rst, V5); the rest is
not found yet.

Note that a test-mode read at a cold tester puts more split on the latch
than a normal read of the same part at 1.5 V and 105 C (288 mV of test split
at slow_cold against 235 mV of normal split at slow_hot). The screen is
therefore run at 1.5 V and the hottest temperature that the tester reaches.

Gap
---

The chain's gap (phase S to phase L at MP6) must exceed the regeneration
time that the gap bench simulates at dV0 by at least 10% of the gap. dV0 is
53 mV, below the 57 mV that the smallest test sense split gives (70 mV at
the ff crossing at 1.5 V and 105 C, less three offset sigma of about
4.3 mV); it was set from a run that read 66 mV there. The regeneration need is the
time from phase S until the split reaches VDSAT of MN1, which a replica
device outside the slice gives at the high node's drive over the tail at
phase L, because the extraction renames the slice's own devices.

.. list-table:: Gap bench, nominal, slice extracted
   :header-rows: 1

   * - Corner
     - Gap (ps)
     - Needed (ps)
     - Slack (ps)
   * - typ
     - 357
     - 212
     - 145
   * - slow_cold
     - 728
     - 245
     - 483
   * - slow_hot
     - 643
     - 368
     - 275
   * - write_cold
     - 567
     - 212
     - 355
   * - disturb_hot
     - 306
     - 254
     - 52
   * - ff, 1.95 V, -40 C
     - 254
     - 133
     - 121
   * - ff, 1.5 V, 105 C
     - 400
     - 303
     - 98

The extracted gap is about 1.8 times the schematic's, because the four
gap inverters and phase L's nand2 carry 2 to 4 fF of wire each in the
drawing against 0.5 fF in the schematic.

The chain's gap is shorter than the specification's formula wherever the
formula was printed: 306 to 728 ps against 693 to 1185 ps at the five
corners. The formula's PMOS term takes VDD less VPR as the droop of
the high sense node at phase L, 350 to 640 mV, which itself depends on the
gap, so the formula is not a fixed target here. The row gap_slack holds the
chain's gap against the simulated need, and the formula is printed beside it
as an open point (doc/design_review.rst, V4).

Read timing budget
------------------

Stage by stage from clk to q in a normal read, at the slow corners with the
drawn slice extracted. The simulated figures are the nominal column bench on
commit 37e0df7 (``signoff sim signoff/flest.toml column --corner
slow_cold,slow_hot --samples 0``, which prints each stage of its first read),
whose clock comes from a bench driver without the macro's clock buffers and
input latches. The macro's own clk-to-q is in the last line.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (ns)
     - slow_cold (ns)
     - slow_hot (ns)
   * - clk to ck_n (nand2)
     - 0.25
     - 0.20
     - 0.26
   * - ck_n to ck_late_n (2 inverters)
     - 0.40
     - 0.36
     - 0.31
   * - ck_late_n to wl_en (wide nor2, 16 rows)
     - 0.35
     - 0.33
     - 0.23
   * - wl_en to wordline 50% (nand2, inverter)
     - 0.50
     - 0.51
     - 0.41
   * - window, wordline to phase S
     - 1.40
     - 1.45
     - 1.22
   * - gap, phase S to phase L
     - 0.50
     - 0.73
     - 0.65
   * - phase L to strobe (nor2, 2 inverters)
     - 0.35
     - 0.57
     - 0.47
   * - strobe to q (output latch)
     - 0.30
     - 0.55
     - 0.47
   * - total, column bench
     - 4.05
     - 4.69
     - 4.01
   * - macro clk to q, with clock buffers and latches, against 5.0 ns
     - 4.50
     - 5.18
     - 4.45

The slice's own stages, from the phase-S gates to q, run 1.5 to 1.8 times
slower on the extraction than on the schematic, and put the macro at
slow_cold over the 5.0 ns aim, though under the specification's 6 ns.

Crossings
---------

Run once outside CI with ``make crossings`` (tools/crossings.py), which takes
each bench's deck from ``signoff sim`` at typ and swaps its process, supply and
temperature, R and C low. Nominal, slice extracted, on commit 37e0df7.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ff, 1.95 V, -40 C
     - ff, 1.5 V, 105 C
   * - column
     - normal split, bitline (mV)
     - 414 to 466
     - 211 to 244
   * - column
     - test share (%)
     - 49.4 to 50.3
     - 53.0 to 54.1
   * - column
     - failed reads, normal and test
     - 0, 0
     - 0, 0
   * - write
     - least write margin (ps)
     - 391
     - 362
   * - gap
     - gap, needed, slack (ps)
     - 254, 133, 121
     - 400, 303, 98
   * - race
     - old row's peak (% of vdd)
     - 0.03
     - 0.03
   * - macro, pattern 0
     - bit errors
     - 0
     - 0
   * - macro, pattern 0
     - access (ns)
     - 1.92
     - 3.00

No block failed at the crossings, so no crossing became a row.
