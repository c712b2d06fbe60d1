Read energy
===========

The energy bench (``make energy``, benches/energy.sp) gives each block its own
supply and reads four words that toggle q, then writes one and idles one
cycle, at typical (1.8 V, 27 C). A read is the mean of the last three reads,
each from its clock rise to the next. The schematic column is the design
before the slice was drawn (normal tap s5), with the default step control;
the extracted one is the design as it stands, ``signoff sim`` of the energy
bench on commit 37e0df7 with ``trtol=1``.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (pJ)
     - Schematic (pJ)
     - Slice extracted (pJ)
   * - timing chain and phase drivers (with pre_n, wl_en and the tap lines)
     - 1.00
     - 2.37
     - 3.23
   * - bitline precharge
     - 0.40
     - 0.84
     - 0.82
   * - decoders, wordline drivers and the selected wordline
     - 0.45
     - 0.69
     - 0.72
   * - sense amplifiers and write drivers
     - 0.30
     - 0.48
     - 0.80
   * - output latches and q
     - 0.30
     - 0.36
     - 0.71
   * - dummy row
     - 0.25
     - 0.26
     - 0.26
   * - input latches and clock
     - 0.20
     - 0.20
     - 0.20
   * - array cells
     - 0.00
     - 0.00
     - 0.00
   * - total, against 3.0 pJ
     - 2.90
     - 5.20
     - 6.73

With the slice extracted, a write cycle takes 5.01 pJ and a clocked idle
cycle 0.11 pJ. Since then the benches' inputs change as the clock falls
instead of 5 ns before the rise (doc/run_time.rst), which gives 6.59 pJ a
read, 5.14 pJ a write and 0.12 pJ idle on the same bench, because the old
column's select reopens for a shorter time in the low phase. The macro's
own read_energy at typical is in the README's results table. The row
read_energy stays in signoff/pending after three recorded attempts, each measured with
the energy bench at typical on the schematic, with the default step
control:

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

