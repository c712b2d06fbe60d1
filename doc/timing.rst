Read and write timing
=====================

The timing chain of FLEST counts like inverter stages from the dummy
wordline, and everything that ends a read or a write is taken from a tap of
that chain through a short path. The first build took phase S from the fall
of the dummy wordline, about 1.1 ns of decoder and driver delay after its
tap at slow_cold, and that fixed delay sat in both windows. This page
describes the arrangement that replaces it, with the stage counts and the
budgets that the benches are held to.

Wordline enable
---------------

The row decoder no longer gates the wordline. Each row has a nor2 of its
two predecode lines, which settles on the new row while the input latches
are transparent, and its wordline driver becomes a nand2 of that row select
and a global ``wl_en``, followed by the inverter that drives the wordline.
``wl_en`` therefore starts and ends every wordline through two gates.

``wl_en`` is a wide nor2 of the selected end tap and ``ck_late_n``, which is
the gated clock delayed by two inverters. The delay keeps ``wl_en`` low
until the predecoder and the row nor2 have settled on a row that the
latches took at the last moment before the clock rose, so that a write to
row 7 after row 3 never opens row 3. This is shown at the fast corner
(ff, 1.95 V, -40 C) with the address changing at the latch's last moment.

The dummy row has the same nand2 and inverter driver, enabled by its own
nor2 of ``ck_late_n`` alone, so the dummy wordline rises with the real one
but stays high until the clock falls. Its 16 cells keep their access gates
as the wordline's load, with the cells' supply and bitlines on vss, so the
dummy row carries no DC current.

Timing chain
------------

The chain is 14 unit inverters, s1 to s14, driven by the dummy wordline.
Odd taps fall and even taps rise when the dummy wordline rises. Nothing
but like stages lies between the dummy wordline and any tap.

.. list-table::
   :header-rows: 1

   * - Mode
     - Wordline and mux end
     - Phase S
   * - normal read
     - s6
     - s7
   * - test read (tm high)
     - s2
     - s3
   * - write (tm ignored)
     - s14
     - none

Two transmission-gate selectors of the existing kind pick the taps. The end
selector feeds the nor2 of ``wl_en`` and, through an inverter, the column
decoder's ``mux_en_n``. The phase-S selector sits in each sense slice, fed
by the s3 and s7 tap lines, and its write input is tied to vdd so that no
phase S fires in a write. Its output goes to a nor2 with ``ck_n`` whose
output is phase S (``saen``) on MN3, so phase S is two gates after its tap
and drops one gate after the clock falls.

The chain does not reset when the wordline ends, because the dummy
wordline stays up until the clock falls. No latch is needed to hold phase S
through the high phase.

Sense slice
-----------

A PMOS isolation pair, gated by phase S, joins the mux outputs to the sense
nodes. It conducts during the window, so the selected bitline, the data
line and the sense node discharge together, and it opens at phase S, so the
latch regenerates on its own nodes (about 15 fF each) and not against the
bitline and the cell. The write driver sits on the mux side of the pair.
The column mux itself ends on the end tap with the wordline, one stage
before phase S plus its decoder delay.

Phase L (``sap_n`` on MP6) is a nand2 of phase S delayed by two inverters
and the gated clock, so the gap is three gates and phase L drops one gate
after the clock falls. The read strobe is a nor2 of ``sap_n`` and ``ck_n``
followed by two inverters. The precharge signal is the gated clock delayed
by three inverters and an inv8, so MN3 and MP6 are off before precharge
turns on.

Share of the split
------------------

With a stage delay tau, a phase-S path of about 1.75 tau after the tap, and
the cell starting to discharge near the 50% point of the wordline, the
sense split grows for about 8.75 tau in normal mode and 4.75 tau in test
mode: a share of 54% if every stage were alike. The tap lines' loads make
s3 and s7 slower than the rest, and the share is set to 45 to 55% at every
corner by the size of the stages before the test tap, measured on the
column bench.

Budgets
-------

Stage delay (tau) of a unit inverter in the chain, measured on the first
build: 79 ps at slow_cold. Figures below are budgets at slow_cold and
slow_hot (1.5 V). The column and macro benches give the simulated figure
beside each.

.. list-table:: Read access, clk to q
   :header-rows: 1

   * - Stage
     - Budget (ns)
   * - clock drivers and input latch clock (2 inv4)
     - 0.20
   * - gated clock, ck_late_n and wl_en (nand2, 2 inv, wide nor2)
     - 0.40
   * - row driver to wordline 50% (nand2, inverter, 72 fF)
     - 0.30
   * - window: dummy wordline to s7 (7 stages)
     - 0.60
   * - phase S after the tap (selector, nor2)
     - 0.15
   * - gap to phase L (2 inverters, nand2)
     - 0.30
   * - resolve and strobe (nor2, 2 inverters)
     - 0.30
   * - output latch and q driver into 10 fF and an inv4
     - 0.45
   * - total, against 5.0 ns on the schematic and 6.0 ns extracted
     - 2.70

.. list-table:: Bitline split at phase S, worst corner
   :header-rows: 1

   * - Figure
     - Budget
   * - normal split on the bitline
     - 150 to 300 mV
   * - test split as a share of the normal one
     - 45 to 55% at every corner
   * - sense-node lag behind the bitline at phase S
     - under 10% of the test split

.. list-table:: Read energy, typical, 1.8 V, 27 C
   :header-rows: 1

   * - Block
     - Budget (pJ)
   * - array bitlines (16 pairs, split of about 0.4 V)
     - 0.25
   * - dummy row (wordline load only)
     - 0.25
   * - selected wordline and its driver
     - 0.25
   * - wl_en, predecode and row nor2
     - 0.20
   * - precharge drive
     - 0.25
   * - timing chain and its drivers
     - 0.25
   * - sense amplifiers and phase drivers
     - 0.30
   * - output latches and q
     - 0.30
   * - input latches and clock
     - 0.30
   * - mux selects
     - 0.10
   * - total, against 3.0 pJ, aiming at 2.5
     - 2.45

Gap
---

The chain's gap (phase S to phase L at MP6) must exceed the regeneration
time that the gap bench simulates at dV0 by at least 10% of the chain's gap
at every corner. dV0 is the smallest test-mode sense split less three
offset sigma. The shorter test window makes dV0 smaller than in the first
build, about 60 to 80 mV at slow_cold, and the isolation pair makes the
latch's own load smaller, which shortens the regeneration.
