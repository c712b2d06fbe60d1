FLEST datasheet
===============

FLEST is a 256-bit six-transistor SRAM macro for a SKY130 microcontroller,
read and written as 64 words of 4 bits at 50 MHz from 1.5 to 1.95 V and
-40 to 105 C. One rising clock edge starts an access. The high phase of the
clock is the access and the low phase precharges. A test-mode pin moves the
end of the wordline and phase S of every sense amplifier to an early tap of
the timing chain, so a tester can read every word with about half the normal
bitline split.

Every figure here says where it comes from: *model* (the real-number model,
model/flest_model.sv), *schematic* (ngspice on the transistor netlists) or
*extracted* (ngspice with the drawn sense slice's extraction, capacitance
only). Each names its run. "The CI run" is the clean-clone ``.ci/run`` of
commit 674a227, whose tables are under ``build/signoff/flest/spec/``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - a rising edge starts an access
   * - cen
     - in
     - chip enable, active low; with cen high the macro idles and q holds
   * - wen
     - in
     - write enable, active low
   * - a[5:0]
     - in
     - word address: a[5:2] selects the row, a[1:0] the column of each 4:1 mux
   * - d[3:0]
     - in
     - write data
   * - tm
     - in
     - test mode: wordline end and phase S from the early tap
   * - q[3:0]
     - out
     - read data, held through writes and idle cycles until the next read
       changes it; unknown at power-up
   * - vdd, vss
     - supply
     - one supply, 1.5 to 1.95 V

cen, wen, a, d and tm pass through latches that are transparent while clk is
low and hold while it is high, so they must be steady from the setup time
before the rise to the hold time after it. d matters to writes only. Bit i
of a word lives in columns 4i to 4i+3, so a physical checkerboard stores
0000 and 1111 in alternate words of a row.

Timing
------

A read and a write, one clock each::

            setup hold
             |<->|<->|
   clk  _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________/‾‾‾‾‾
   a    ==X=== word A ====X==================================
   cen  ‾‾\______________________________________________________
   wen  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ (read) ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   q    ============ old ===========X========= word A ==========
             |<------ access ------>|

   clk  _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________/‾‾‾‾‾
   a, d ==X=== word A, data ==X==============================
   wen  ‾‾\____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   q    ============ held through the write =================

The inputs are taken at the clock's rise. The wordline of the addressed row
rises with the dummy wordline 0.7 to 1.6 ns later, phase S fires a
window after it and cuts each slice's sense nodes off its bitlines, phase L
follows a gap after phase S, and q follows the output latch's strobe. The
wordline ends 0.1 to 0.2 ns after phase S, and everything resets while the
clock is low.

Setup and hold at the input latches, measured by the setup_hold bench
(benches/setup_hold.sp), nominal, at every corner of the CI run. The
datasheet's limits are the rows' limits in signoff/flest.toml, and the
controller's flow takes them as its output constraints:

.. list-table::
   :header-rows: 1

   * - Input
     - Setup limit (ps)
     - Setup, worst (ps)
     - Hold limit (ps)
     - Hold, worst (ps)
   * - a[5:0] (row 3 to row 7, select 1 to 2, before a write)
     - 250
     - 158 (slow_cold)
     - 100
     - 7 (disturb_hot)
   * - d[3:0]
     - 250
     - 80 (slow_cold)
     - 100
     - 2 (disturb_hot)
   * - wen
     - 250
     - 78 (slow_cold)
     - 100
     - 7 (disturb_hot)

By corner, schematic (the bench holds no slice), setup then hold in ps, a
negative hold meaning that the input may move before the rise:

.. list-table::
   :header-rows: 1

   * - Corner
     - a setup, hold
     - d setup, hold
     - wen setup, hold
   * - typ
     - 67, 2
     - 24, 0
     - 36, 4
   * - slow_cold
     - 158, -32
     - 80, -38
     - 78, -31
   * - slow_hot
     - 119, -13
     - 50, -18
     - 66, -11
   * - write_cold
     - 111, -14
     - 42, -11
     - 60, -12
   * - disturb_hot
     - 59, 7
     - 15, 2
     - 31, 7

cen and tm share the latch and clock of wen; the bench does not search
them apart. The wen setup is the largest because its latch drives the
chain's mode gates and the slices' selectors.

Read access, clk rise to q, whole macro on transistors, slice extracted, CI
run (worst read of each run, both patterns; the plot is ``make plots``
reading that run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Access, extracted (ns)
     - Model (ns)
     - Model against a transistor read
   * - typ
     - tt, 1.8 V, 27 C
     - 2.88
     - 2.90
     - 3.4%
   * - slow_cold
     - ss, 1.5 V, -40 C
     - 5.66
     - 5.78
     - 3.9%
   * - slow_hot
     - ss, 1.5 V, 105 C
     - 4.85
     - 4.90
     - 4.1%
   * - write_cold
     - fs, 1.5 V, -40 C
     - 4.26
     - 4.37
     - 4.1%
   * - disturb_hot
     - sf, 1.95 V, 105 C
     - 2.59
     - 2.60
     - 2.8%

The model column is the model's worst normal read in the model bench, and
the last column the row model_access (the largest error over four reads of
both data in both modes against the same reads on transistors). The
specification's limit is 6 ns at slow, 1.5 V, both ends.

.. image:: access_by_corner.png

The read budget, stage by stage, is in doc/timing.rst (Read timing budget).

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
     - Where
   * - Supply
     - 1.5 to 1.95 V
     -
     - range of the corners
   * - Temperature
     - -40 to 105 C
     -
     - range of the corners
   * - Clock
     - 50 MHz, high phase 10 ns
     -
     - every macro run
   * - Bit errors, checkerboard and inverse, 64 words
     - 0
     - extracted
     - all five corners
   * - Bit errors, address bits as data; test mode
     - 0; 0
     - extracted
     - typ
   * - Read access, clk to q
     - 5.66 ns at most (limit 6 ns)
     - extracted
     - slow_cold; 4.85 ns at slow_hot
   * - Sense amplifier offset sigma, untrimmed, 100 samples
     - 4.38 mV (limit 10 mV)
     - extracted
     - typ, 1.5 V
   * - Failed reads, critical column, 100 samples
     - 0
     - extracted
     - slow_cold and slow_hot at 1.5 V, and at 1.35 V
   * - Bitline split at phase S, normal mode
     - 243 mV at least (limit 100 mV)
     - extracted
     - slow_hot; 569 mV at slow_cold
   * - Test-mode split as a share of the normal split
     - 49.6 to 53.5% in the critical column (row 15); 51.4 to 56.2% in the
       whole macro, rows 1 and 15 (limits 40 to 60%)
     - extracted
     - every corner
   * - Write margin, storage node trip before the wordline falls
     - 495 ps at least; 1231 ps over 100 samples
     - extracted
     - disturb_hot; write_cold
   * - Cells flipped by reads and half-selects, 100 samples
     - 0
     - extracted
     - disturb_hot
   * - Gap slack, phase S to phase L less the need at dV0
     - 176 ps at least, of a 645 ps gap
     - extracted
     - disturb_hot
   * - Old row's wordline when the address moves at the last moment
     - 0.02% of vdd at most
     - schematic
     - every corner
   * - Read energy an access
     - 4.48 pJ (limit 3 pJ, not met)
     - extracted
     - typ
   * - Write cycle; clocked idle cycle, cen high with address and data held
     - 4.34 pJ; 0.12 pJ
     - extracted
     - typ, energy bench
   * - Model access against transistors
     - 4.1% at most (limit 10%)
     - model
     - every corner
   * - Sense-node split at phase S, normal mode
     - 163 mV at least (limit 100 mV)
     - model
     - slow_hot

The figures are from the CI run of commit 674a227, except the write and
idle energy, which are the energy bench at typ, ``signoff sim`` on commit
b0fa22e.

Read energy is the mean supply energy of the reads in a whole-macro run at
typical. Its budget by block is in doc/energy.rst.

One read of the critical column (its far cell, behind the 4:1 mux) in both
modes at slow_hot, slice extracted, made by ``make plots`` in the clean
clone of commit 674a227 after its CI run:

.. image:: read_waveforms.png

Read yield
----------

The model gives the read yield of one amplifier as
Phi((dV - abs(mu) - e) / sigma), where dV is the sense-node split at
phase S, mu and sigma are the amplifier's offset mean and sigma, and e is
the least input that the latch resolves within the gap. ``make yield`` runs
the model bench at the slow corners at 1.35, 1.5, 1.65, 1.8 and 1.95 V,
interpolates each parameter linearly between the two simulated supplies
around a point for the 0.05 V steps, and writes doc/yield.csv and this plot:

.. image:: yield.png

At both slow corners the margin stays above 13 sigma in test mode and 36
sigma in normal mode over the whole supply range, so the model's read yield
of one amplifier rounds to 1 (doc/yield.csv; the model bench's runs were
made on commit ade48a4 by ``make yield``, and the table and plot by the
sweep of commit 0ef72d9 reading those runs, all before the read-energy
change; the sweep has not been rerun since). The margin takes each
corner's offset sigma as the 95% upper confidence bound of 8 mismatch
samples, about 1.8 times their own sigma, so it understates the margin that
the 100-sample offset row (2.81 mV then, 4.30 mV now) would give. The model's access at the ten simulated points agreed with the transistor
read within 1.4 to 2.1%.

Test mode
---------

A tester screens each part at 1.5 V in test mode:

1. Hold tm high (it is latched with the address, so it can change between
   accesses) and run a March test over the 64 words, for example the
   built-in March C- controller (rtl/march_bist.sv) with test_mode high.
2. A part whose test-mode reads all pass has at least the test-mode share
   of its normal split (40 to 60% of it) to spare at that temperature and
   supply, and passes.
3. A failing part shows wrong or unknown q on the words whose amplifier or
   cell is weak, with fail raised by the controller. Reject it.
4. Return tm low for normal use.

Run the screen at the hottest temperature that the tester reaches. The
test-mode split at a cold tester is larger than the normal split of the
same part at 1.5 V and 105 C (review point V1 in doc/design_review.rst), so
a cold screen is weaker.

The screen was measured on the 100 mismatch samples of the critical column
at each slow corner in the CI run (``python3 tools/screen.py``). A sample is
rejected when a test-mode read fails at 1.5 V and is bad when a normal read
fails at 1.35 V, on the same mismatch draw:

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Pass both
     - Fail both
     - Escapes
     - Overkill
     - Least test split, 1.5 V
     - Least normal split, 1.35 V
   * - slow_cold
     - 100
     - 100
     - 0
     - 0
     - 0
     - 85.1 mV
     - 195.3 mV
   * - slow_hot
     - 100
     - 100
     - 0
     - 0
     - 0
     - 39.7 mV
     - 129.7 mV

The splits are on the sense nodes, the least of both data.

Escapes and overkill are both zero, and so is every other count: no sample
failed in either mode, so these 200 samples cannot show how sharp the
screen is. They show that the least test-mode split at 1.5 V, 40 mV at
slow_hot, is still 9 offset sigma from zero.

Known limits
------------

- Read energy is 4.48 pJ an access at typical against the specification's
  3 pJ (signoff/pending holds it after five recorded attempts).
- The wordline ends 34 to 83 ps after phase S in normal reads and 116 to
  273 ps in test reads, so the bitlines keep falling after the sense nodes
  are cut off (signoff/pending).
- Only the sense slice is drawn. The array, decoders and timing chain are
  simulated from their schematics with estimated wire loads.
- The chain's gap is shorter than the specification's formula at most
  corners; the row gap_slack holds it against the simulated regeneration
  need instead (review point V4).
- No row holds the test-mode share on the sense nodes, only on the bitlines
  (review point V2).
- March C- on backgrounds of four equal bits cannot find a coupling between
  two bits of one word, a deceptive read-destructive fault or a retention
  fault.
- The model's setup and hold are the datasheet's limits at every corner,
  and its offset is drawn once a simulation, one value for each amplifier.
- q is unknown from power-up until the first read.
