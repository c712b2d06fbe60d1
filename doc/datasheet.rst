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
commit CI_COMMIT.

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
rises with the dummy wordline about one nanosecond later, phase S fires a
window after it, phase L a gap after phase S, and q follows the output
latch's strobe. The wordline ends two gates after phase S, and everything
resets while the clock is low.

Setup and hold at the input latches, measured by the setup_hold bench
(benches/setup_hold.sp), nominal, at every corner of the CI run. The
datasheet's limits are the rows' limits in signoff/flest.toml, and the
controller's flow takes them as its output constraints:

SETUP_HOLD_TABLE

Read access, clk rise to q, whole macro on transistors, slice extracted, CI
run (worst read of each run, both patterns):

ACCESS_TABLE

.. image:: access_by_corner.png

The read budget, stage by stage, is in the README (Read timing budget).

Electrical characteristics
--------------------------

ELECTRICAL_TABLE

Read energy is the mean supply energy of the reads in a whole-macro run at
typical. Its budget by block is in the README (Read energy).

One read of the critical column (its far cell, behind the 4:1 mux) in both
modes at slow_hot, slice extracted, made by ``make plots``:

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

YIELD_TEXT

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

SCREEN_TABLE

SCREEN_TEXT

Known limits
------------

LIMITS_TEXT
