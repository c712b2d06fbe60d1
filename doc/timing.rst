Read and write timing
=====================

The timing chain of FLEST counts like inverter stages from the dummy
wordline, and everything that ends a read or a write is taken from a tap of
that chain through a short path. The first build took phase S from the fall
of the dummy wordline, about 1.1 ns of decoder and driver delay after its
tap at slow_cold, and that fixed delay sat in both windows. This page
describes the arrangement that replaced it. Figures are nominal runs on the
schematic (``signoff sim signoff/flest.toml column --corner C --samples 0``
and the gap and macro benches likewise) unless a figure says otherwise.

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
wordline rises with the real one (within 45 ps at every corner) but stays
high until the clock falls. Its eight cells have their supply and bitlines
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
     - ``tap_normal``, buffered from s5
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

The mux turns off 150 to 260 ps after phase S in normal mode, because its
path drives the four slices' select lines, while phase S drives one tail
gate. The latch therefore regenerates against the selected bitline for that
time, which the gap bench includes.

Share of the split
------------------

The test window is the fixed part alone (s1, its tap buffer, the selector
and the phase-S gates), and the normal window adds four chain stages. With
unit stages and inv4 tap buffers both parts are made of lightly loaded
CMOS gates, and the share holds within 45.5 to 57.6% on the bitlines over
the five corners and both crossings (ff at 1.95 V and -40 C, ff at 1.5 V and
105 C).

.. list-table:: Column bench, nominal, schematic
   :header-rows: 1

   * - Corner
     - Normal split (mV)
     - Test split (mV)
     - Share (%)
     - Sense split, normal and test (mV)
   * - typ
     - 382 to 428
     - 202
     - 47.3 to 53.0
     - 318 to 371, 176
   * - slow_cold
     - 704 to 710
     - 354
     - 49.8 to 50.3
     - 383 to 391, 245
   * - slow_hot
     - 288 to 295
     - 135
     - 45.5 to 46.7
     - 239 to 241, 97
   * - write_cold
     - 509 to 511
     - 272
     - 53.3 to 53.5
     - 418 to 419, 208
   * - disturb_hot
     - 353 to 359
     - 203
     - 56.5 to 57.6
     - 294 to 342, 193
   * - ff, 1.95 V, -40 C
     - 542 to 551
     - 286
     - 51.8 to 52.7
     - 473 to 475, 208
   * - ff, 1.5 V, 105 C
     - 250 to 281
     - 130
     - 46.4 to 52.0
     - 202 to 233, 91

The worst corner for the split is slow_hot, at 288 mV. At the cold corners
the split is larger, because the chain slows more with cold than the cell
current falls.

Gap
---

The chain's gap (phase S to phase L at MP6) must exceed the regeneration
time that the gap bench simulates at dV0 by at least 10% of the gap. dV0 is
80 mV: the smallest test sense split, 93 mV at slow_hot, less three offset
sigma.

.. list-table:: Gap bench, nominal, schematic
   :header-rows: 1

   * - Corner
     - Gap (ps)
     - Needed (ps)
     - Slack (ps)
     - Formula (ps)
   * - typ
     - 201
     - 119
     - 82
     - 346
   * - slow_cold
     - 385
     - 132
     - 254
     - 514
   * - slow_hot
     - 354
     - 195
     - 160
     - 321
   * - write_cold
     - 310
     - 118
     - 192
     - 432
   * - disturb_hot
     - 174
     - 142
     - 32
     - 347
   * - ff, 1.95 V, -40 C
     - 145
     - 77
     - 68
     - 336
   * - ff, 1.5 V, 105 C
     - 227
     - 160
     - 67
     - 175

The formula's PMOS term dominates it, because the high sense node droops
by 350 to 640 mV at phase L while the mux is still on, so the formula reads
longer than the simulated need at every corner. The row holds the chain's
gap against the simulated need.
