Design review
=============

The plan of FLEST was reviewed before design, and a second review of the
plan followed. This table keeps each finding with the run or test that
answers it in this project. Figures name their run; "the CI run" is the
whole ``signoff run`` that ``make test`` made on a clean clone of commit
39b2739, whose table lands in ``build/signoff/flest/spec/table.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run here
   * - D1
     - serious
     - The kit's section sf is fast NMOS with slow PMOS and fs the reverse,
       against its header, so the planned corners ran the easiest write and
       the kindest read disturb.
     - The corners are named for what they do: write_cold runs fs at 1.5 V,
       -40 C and disturb_hot runs sf at 1.95 V, 105 C.
     - ``tests/test_devices.py`` runs ``tests/devices.sp`` at tt, ss, ff, sf
       and fs and fails if the direction turns. Under ``pytest -s`` it
       printed 0.42/0.15 drives of nfet 185, 145, 232, 214, 157 uA and pfet
       76, 60, 97, 58, 95 uA. The write bench and the macro run at both
       corners in the CI run.
   * - D2
     - serious
     - A 2/0.3 input pair, as two extracted fingers a side, gives 10.6 mV of
       offset sigma before the PMOS pair and the mux add theirs.
     - Each side of the input pair is two separate 2/0.5 instances (MN1A,
       MN1B, MN2A, MN2B).
     - The offset bench, 100 samples at 1.5 V at typical, on the schematic
       (row offset_sigma), read 4.02 mV in the CI run against the plan's
       5.1 mV. With MP4 and MP5 halved to 1/0.5 and the slice drawn
       in common centroid, the extraction read 2.81 mV (``signoff run
       signoff/slice.toml`` on commit ee7c709).
   * - D3
     - serious
     - The sense node lags the bitline through the mux PMOS, so dV0 and the
       gap were set from a split that the latch never sees.
     - The wordline ends two stages before phase S, and the splits are
       printed on both bitlines and sense nodes.
     - The column bench prints split_mv, sense_split_mv, test_split_mv and
       test_sense_split_mv at every corner. At slow_cold the nominal test
       split read 636 mV on the bitlines and 449 mV on the sense nodes, so
       the lag is still 30% there (see below).
   * - D4
     - serious
     - A window of one inverter after a NAND-NOR decoder drifts with corner,
       and the share leaves 40 to 60%.
     - The chain starts from the dummy wordline and counts thirteen like
       stages to the wordline end, with the test tap on the first stage
       through a transmission-gate selector. The wordline-end path after
       the tap adds the same delay to both windows, so the first stage, not
       the seventh, puts the test window near half the normal one.
     - The column bench at all five corners prints window_ps and
       test_share_pct. The share is 50.7 to 53% at typical but 73 to 74%
       at slow_cold, so the row test_split_share stays pending.
   * - D5
     - serious
     - Writes ended at phase S, so test mode halved the write window.
     - Writes end on their own tap (s13), which tm does not move, and MN3 and
       the read strobe stay off in writes.
     - The write bench at every corner in both modes prints write_margin_ps
       and test_end_shift_ps. Nominal margins ran from 398 ps (disturb_hot)
       to 1440 ps (slow_cold), and test mode moved the wordline end by at
       most 21 ps.
   * - D6
     - serious
     - A sequential walk leaves q unchanged at row crossings, and words that
       differ only in a1, a3, a4 or a5 hold equal data.
     - Rows are read serpentine, a read with no q edge is an error, the array
       starts opposite to what each run writes, and pattern 2 writes
       address bits as data.
     - ``tests/test_stimulus.py`` checks that the expected q toggles on every
       read, and the row address_pass runs pattern 2 at typical. The planted
       decoder slip is not run, because a fault reruns its row at every
       corner and a macro run is too long for that. It is listed in
       signoff/pending.
   * - D7
     - serious
     - One whole-macro run was estimated at 20 minutes and CI near 170
       CPU-minutes.
     - Each pattern is its own run. The macro deck uses KLU and the default
       truncation tolerance, and saves only clk, q, the supply current and
       the run's parameters.
     - The typical macro run took 930 s of CPU and 936 s of wall time, and
       the whole clean-clone CI run 4532 s on 8 cores (README, Run time).
       A macro run is 15.5 minutes, half a minute over the plan's 15 and
       under the 20 past which the plan changes the deck, and CI is over
       its 30-minute aim.
   * - D8
     - minor
     - The write driver pulls the sense node, so q showed written data.
     - The output latch is gated by a read strobe.
     - The macro measurement counts any q edge in a write cycle as a bit
       error.
   * - D9
     - minor
     - A search by alterparam and reset reloads the kit at every step.
     - The offset search steps its input with ``alter`` and no reset, nine
       transients in one run.
     - One offset sample takes about 2.2 s of CPU. The search was not timed
       against an alterparam and reset version.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Answer
     - Test or run here
   * - 1
     - Write and read disturb were never simulated with mismatch, so a weak
       cell could lose its data inside the specified range.
     - Fixed. Both now run with 100 mismatch samples at their own corners
       and must have zero failures.
     - Row write_mismatch (write bench, write_cold, least margin 1014 ps
       over 100 samples) and row disturb_mismatch (disturb bench,
       disturb_hot, zero flipped cells over 100 samples).
   * - 2
     - The address must be set up through the predecoder, but no setup or
       hold time is defined or measured.
     - Not built yet. A setup and hold bench on the macro at every corner
       goes with the model and the controller, which use its figures.
     - Listed in signoff/pending (setup_hold).
   * - 3
     - The planned slice layout leaves out the timing taps, the tm selector
       and the output latch.
     - Not built yet. The slice's schematic and layout must hold the taps
       with their selector and the output latch from the start.
     - Listed in signoff/pending (slice_layout).

Review of the first build
-------------------------

The whole macro as first built was read and simulated against the plan.
Each finding changed the plan's read timing or its CPU budget. The runs named
here are nominal ``signoff sim`` runs of the rebuilt design on the schematic
at every corner, and the crossings run by ``tools/crossings.py``; the README
names the CI run behind the signed figures.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run here
   * - R1
     - serious
     - CI took about 450 CPU-minutes, 75 minutes on 8 cores, so a 2-core
       machine could not finish inside CI's 120 minutes.
     - Not fixed. The levers first tried moved figures by more than 1%
       because the default step control was itself far from converged and
       the column bench left cells metastable (doc/failures.rst). With
       ``trtol=1``, which accuracy needs, device bypass and a 1 ns idle
       step are kept, and three faults moved off the macro.
     - The lever and CPU tables in the README: the CI run of commit 37e0df7
       took 112 minutes on 8 cores and about 600 to 665 CPU-minutes, over
       the 250 that a 2-core machine allows.
   * - R2
     - serious
     - Phase S followed the dummy wordline's fall, 1.1 ns after its tap at
       slow_cold, so the splits saturated and the test share read 74%.
     - Phase S is two gates after a buffered tap line of a chain of like
       stages from the dummy wordline (s1 test, s7 normal). The wordline and
       the mux end on the same tap line, the mux through one wide nand2.
     - The column bench at every corner and at both crossings, slice
       extracted, CI run of commit 37e0df7 and the crossings: share 49.4 to
       54.1%, normal split 235 mV at slow_hot. The fault test_tap_on_normal
       moves the share to 100% (schematic check).
   * - R3
     - serious
     - Read energy was 6.40 pJ at typical, with 1.30 pJ in dummy-row cells
       that conducted through the whole pulse and 0.84 pJ of sense current
       while precharge was on.
     - The dummy cells have their supply and bitlines on vss, phase S and
       phase L drop two gates after the clock falls and precharge four gates
       later, and the windows are shorter. An energy bench gives each block
       its own supply.
     - benches/energy.sp at typical: 5.20 pJ on the schematic and 6.73 pJ
       with the slice extracted (commit 37e0df7), the dummy row at 0.26 pJ. The row stays
       pending; the README lists the attempts.
   * - R4
     - serious
     - Access was 6.06 ns at slow_cold on the schematic with no budget stage
       by stage.
     - The timing budget in the README, and a window of 1.2 ns in place of
       3.3 ns at slow_cold.
     - The macro at slow_cold, pattern 0: 4.04 ns on the schematic and
       5.65 ns with the slice extracted (README, Read timing budget).
   * - R5
     - minor
     - The gap slack was 28 ps at disturb_hot and 15.9 ps at fs, 1.95 V,
       105 C.
     - The gap is four inverters and a nand2 after phase S, with dV0 set from
       the smallest test sense split.
     - The gap bench with the slice extracted: 52 ps of a 306 ps gap at
       disturb_hot, 126 to 133 ps at both crossings.
   * - R6
     - minor
     - ``make`` ran 26 minutes with no output and exited 2 because
       read_energy missed.
     - ``make`` prints its progress every minute, then signoff's table, and
       fails only when a run gave no figure.
     - ``make`` on a clean clone.

Review of the new read timing
-----------------------------

The rewritten read timing (doc/timing.rst) went to one reviewer who had the
specification and that write-up alone. The reviewer ran decks of its own,
with its own gate sizes, at seven corners. Its findings were entered before
the circuit was built; the circuit then changed as the fixes below say. The
changed arrangement was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run here
   * - T1
     - serious
     - Every delay that both windows share raises the share; with the
       selector's load on the selected tap, the share ran 54 to 63% on the
       sense node and 68 to 77% on the bitline.
     - Each tap node drives one buffer, and the selectors hang on the
       buffered tap lines, so a chain node carries the same load in every
       mode. The taps were chosen on the column bench.
     - The column bench at every corner, slice extracted: 49.8 to 53.8%
       (CI run of commit 37e0df7).
   * - T2
     - serious
     - The isolation pair put two PMOS in series with the sense node, and the
       sense node lagged the bitline by 47% of the test split.
     - The pair is gone. The mux itself turns off one gate after the end tap,
       through a wide nand2 of the column decode and the tap.
     - The column bench prints the bitline and sense-node splits in both
       modes.
   * - T3
     - serious
     - The gated clock's polarity did not fit all three of its uses.
     - ck and ck_n are both drawn from the chain, and each use takes the one
       it needs (doc/timing.rst).
     - The macro at typical: 0 bit errors in both modes.
   * - T4
     - serious
     - mux_en_n was inverted, so the mux was off in the window.
     - The mux gate takes end_n, high from the chain's reset to the end tap.
     - The column and macro benches.
   * - T5
     - minor
     - The dummy enable's unit nor2 drove one gate while wl_en's drove 16,
       so the dummy wordline led by up to 72 ps.
     - dummy_en carries a quarter of wl_en's load on a quarter-size driver.
     - Dummy wordline within 0 to 45 ps of the real one at every corner
       (column bench).
   * - T6
     - minor
     - dV0 was a guess; slow_cold was not the corner with the smallest split.
     - dV0 is 53 mV, under the smallest test sense split with the slice
       extracted (70 mV at the ff crossing at 1.5 V and 105 C) less three
       offset sigma (V3 below).
     - The gap bench at dV0 at every corner and at both crossings.

Review of the read timing as built
----------------------------------

A second reviewer had the specification and doc/timing.rst as built, and
nothing else. It worked by arithmetic on that page's tables and ran two
decks of its own with assumed sizes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run here
   * - V1
     - serious
     - A test-mode read at a cold tester puts more split on the latch than a
       normal read of the same process at 1.5 V and 105 C (288 mV at
       slow_cold against 235 mV at slow_hot, slice extracted, CI run of
       commit 37e0df7), so a cold
       screen passes parts that can fail in the field.
     - The datasheet's test-mode procedure runs the screen at 1.5 V and the
       hottest temperature that the tester reaches, and says why.
     - doc/datasheet.rst, Test mode, with its screen figures (test reads
       failing at 1.5 V against normal reads failing at 1.35 V on the same
       samples, ``tools/screen.py`` on the CI run).
   * - V2
     - minor
     - On the sense nodes the share is 39 to 66% over the corners and
       crossings on the schematic, against 45.5 to 57.6% on the bitlines,
       where the row holds it.
     - Open. The column bench prints both splits in both modes; no row
       holds the sense-node share.
     - The column bench's sense_split_mv and test_sense_split_mv.
   * - V3
     - minor
     - dV0 was taken from 93 mV at slow_hot, while the smallest test sense
       split is 91 mV at the ff crossing at 1.5 V and 105 C.
     - dV0 is now 53 mV, under the smallest test sense split with the
       slice extracted (70 mV at the ff crossing at 1.5 V and 105 C) less
       three offset sigma.
     - The gap bench in the CI run.
   * - V4
     - serious
     - The chain's gap is shorter than the specification's formula at five
       of seven corners (for example 174 ps against 347 ps at disturb_hot),
       and the formula's PMOS term depends on the droop at the chain's own
       phase L.
     - Open. The row gap_slack holds the gap against the simulated
       regeneration need, and the formula is printed beside it.
     - The gap bench prints gap_formula_ps, nmos_term_ps and pmos_term_ps at
       every corner.
   * - V5
     - minor
     - The page explained the larger cold split by a slower chain, but the
       reviewer's decks show inverters only 8% slower and the cell current
       higher when cold.
     - Mostly found. The read current runs through the 1.2 um pass gate,
       which is mobility-limited: 28.7 uA at slow_cold against 18.3 uA at
       slow_hot (1.57 times), where a 0.15 um device at full drive changes
       1.19 times, as the window does (1452 against 1215 ps). Together
       these give 1.9 of the 2.4 times in the split; the opposite data in
       rows 0 to 14 moves the slow_hot split by 0.4% only, so bitline
       leakage is not the rest. The rest is not found yet.
     - Operating points of a pass gate in series with a pull-down, and of
       a unit pull-down, at 1.5 V in each slow corner's models; the column
       bench at slow_hot with rows 0 to 14 holding row 15's data; windows
       from the CI run of commit 37e0df7.

The reviewer also found sound, by gate count, the order of the strobe,
phase S, phase L, precharge and the mux at the clock's fall and rise, the mux
turning on in the low phase, and reads and writes back to back. It could not
show from the page whether the wordline enable clears the predecoder when
the address changes at the latch's last moment, or whether a chip enable
that falls at its setup limit gives a runt gated clock; both belong to the
setup and hold bench, which is not built yet.

Review of the model and the controller
--------------------------------------

The real-number model (model/flest_model.sv with its bench
model/model_bench.py) and the March C- controller (rtl/march_bist.sv with
its benches in tests/bist/) went to one reviewer who had the specification,
the plan's sections on ports, timing, benches, model and controller, and
these files, nothing else. It worked in Icarus with mutants of its own and
ran no ngspice. The fixes below were made after its report; the model's
fixes were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run here
   * - M1
     - medium
     - The read yield took Phi((dV - mu)/sigma) for one data value only, so
       with a negative mean offset (test split 8 mV, mu -3 mV, sigma
       2.81 mV) it gave 4.5e-5 failures where the model's own reads of 1
       failed at 4.6e-2.
     - Fixed. The margin takes the worse data value, dV - abs(mu).
     - read_margin_sigma in the model; `make yield` prints it.
   * - M2
     - medium
     - The yield ignored the gap, while a read whose input cannot reach
       VDSAT/2 within the gap gives an unknown q.
     - Fixed. The margin also takes off the least resolvable input,
       VDSAT/2 exp(-gap/tdN).
     - resolvable_mv in the model; the bench case unresolved_read.
   * - M3
     - medium
     - Sigma from 6 mismatch samples falls below 0.7 of the true sigma in
       22% of draws, so a 6-sigma margin can read as 8.6 sigma.
     - Fixed. The bench takes 8 samples and hands the model the 95% upper
       confidence bound of sigma (chi-square, 7 degrees of freedom); the
       sample sigma is printed beside it. The locked offset_sigma row holds
       100 samples at typ.
     - tests/test_model_bench.py (known spread); the model bench at every
       corner in CI.
   * - M4
     - medium
     - An unknown tm on a read gave definite wrong data in 1.64 ns, and an
       unknown cen, wen or address on a write spoiled nothing.
     - Fixed. An unknown control at a rise makes the access unknown: q
       goes to x, and the addressed word (every word for an unknown
       address) becomes x on a possible write.
     - Run by hand in Icarus on the fixed model; no committed case yet.
   * - M5
     - medium
     - A controller whose compare ignored bit 0 passed the bench.
     - Fixed. Stuck-at cases now cover each bit alone.
     - Cases stuck_at_1_bit_0 and stuck_at_0_bit_2; the mutant gives
       failures = 2.
   * - M6
     - medium
     - A controller whose done rose one cycle early passed, and with a fault
       on the last read fail rose after done.
     - Fixed in the bench. It checks that fail is final when done rises,
       and a case breaks the last read alone.
     - Case last_read; the mutant gives failures = 1.
   * - M7
     - low
     - A compare that masked an unknown q passed.
     - Fixed. A case leaves one amplifier unresolved in test mode, and the
       bench expects fail to go unknown.
     - Case unresolved_read; the mutant gives failures = 1.
   * - M8
     - medium
     - The model's q started at 0000, which hid a controller whose compare
       flops had no reset.
     - Fixed. q starts unknown, as a real output latch does, and the reset
       bench counts unknown controller outputs only.
     - tests/bist/reset_tb.sv; the mutant gives unknown_outputs = 8.
   * - M9
     - low
     - The bench accepted a negative test window, a negative output delay,
       a split that starts before the wordline and figures printed twice.
     - Fixed. Each derived time must be above zero, each figure printed
       once, and the test split below the normal one.
     - tests/test_model_bench.py.
   * - M10
     - low
     - One failed supply left `make yield` with no table at all.
     - Fixed. The bench prints its parameters before the comparison, and
       the sweep records a failed supply as such and interpolates across it.
     - tests/test_yield_sweep.py.
   * - M11
     - low
     - The model's setup and hold were constants, and a change of d inside
       the window spoiled reads too.
     - Partly fixed. d counts for writes alone. The window is the
       datasheet's setup and hold, the limits of the setup_hold rows, not
       each corner's figure.
     - The setup_hold rows at every corner.

The reviewer also found sound the element table against March C-, 1280
accesses a run with no idle cycle, the checkerboard bit a[2] xor a[0] as
(row + select) mod 2, the compare one period after the macro takes the
access, start, done and fail behaviour, the model's Phi within 0.4% to 6
sigma, and the split fit against both windows. March C- on four-equal-bit
backgrounds cannot see a coupling inside one word, a deceptive
read-destructive fault or a retention fault; the first is the listed miss
coupling_in_word. The reviewer did not read the decks behind the model's
parameters.

Review of the second and third builds
-------------------------------------

The redesigned read path, the drawn slice, the model, the controller and the
datasheet were reviewed on the built tree: netlists, waveforms of the column
bench at typ and slow_hot, the energy bench with an ammeter on every instance
of the timing supply and every device of the extracted slice, profiles of a
macro run and a column run, runs outside CI at seven crossings of the range,
another mismatch seed, a random-address sequence, and the README's commands
on a clean clone with an empty HOME. R7 to R9 changed the plan's read timing
and read energy, R10 its CPU budget.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run here
   * - R7
     - serious
     - The wordline falls 240 to 400 ps and the mux turns off 105 to 264 ps
       after phase S. In that time the latch pulls the selected bitline to
       about 0.93 V through the open mux (typ), and the twelve half-selected
       bitlines fall to about 0.33 V, so bitline precharge costs 0.83 pJ a
       read against 0.3 pJ.
     - The wordline and the mux end with phase S, so the sense nodes are cut
       off before the latch regenerates and the bitlines stop at their split.
     - Partly met. The isolation pair turns off 10 to 23 ps after phase S,
       but the wordline still falls 95 to 182 ps after it, and the lowest
       half-selected bitline is 0.66 V at typ (column bench, slice
       extracted, commit e6f8926; signoff/pending).
   * - R8
     - serious
     - The timing supply switches about 1.0 pF a read, 3.23 pJ against a
       1.0 pJ budget. tap_test toggles in normal reads, four slices each
       carry their own tap selector, gap and strobe gates, and the column
       select opens twice in a read.
     - One copy of what need not be per slice, quiet tap lines and chain
       stages, one column-select opening an access, precharge sized for the
       low phase, a quarter dummy row on a quarter driver.
     - Partly met. The energy bench prints each group beside its budget
       and the ten largest nets: the timing supply now takes 2.31 pJ, and
       phase generation 1.11 pJ of it against 0.35 (doc/energy.rst).
   * - R9
     - serious
     - Each sense node carries about 45 fF and one of them swings to ground
       every read (0.80 pJ with the head switch), and the amplifier's head
       node floats at 2.17 V before phase L at typ.
     - The input pair sized from the offset budget, short sense-node wires,
       the head node held at or below vdd.
     - Partly met. Each sense node carries 9.4 and 9.8 fF of drawn wire,
       the offset is 4.30 mV on the extraction, and the head node stays 33
       to 59 mV above vdd, over the plan's 50 mV at slow_cold
       (signoff/pending).
   * - R10
     - serious
     - CI took 714 CPU-minutes and 115 minutes on 8 cores, five minutes
       short of CI's limit, so the next addition would stop every landing.
     - Levers kept only where every row's figure moves by less than 1% at
       typ and slow_cold (doc/run_time.rst), the macro's inputs moved to the
       clock's fall, jobs counted by memory, the slice's configuration
       beside the macro's, and the model's faults aimed at rows of one
       corner.
     - The README's CPU table from the clean-clone CI run of commit
       1059cbb: 615 CPU-minutes and 81 minutes on 8 cores, against 714 and
       115 before. Not met: the 13 whole-macro runs take 354 CPU-minutes of
       it, and the budget stays in signoff/pending (doc/run_time.rst).
   * - R11
     - serious
     - On a clean clone ``make`` stopped after 7 s, because the macro target
       did not draw the slice that it simulates.
     - The macro, energy and crossings targets depend on the layout.
     - tests/test_make_targets.py (fails on the old Makefile); ``make`` on a
       clean clone with an empty HOME of commit 1059cbb: exit 0 in 25
       minutes on 8 cores, all five typical runs with their figures.
   * - R12
     - minor
     - The planted phase_l_on_phase_s edited the schematic alone, which no
       bench simulates any more, and no planted circuit slip moved a figure
       of the model.
     - The slip is made alike in spice/sense_slice.sp and
       layout/sense_slice.tcl. The new slip pass_gate_long draws the cell's
       pass gates 1.8 um long, and the project row model_split holds the
       model's sense-node split at slow_hot to 100 mV.
     - Both faults caught in the CI run of commit 1059cbb. Outside CI, the gap
       slack fell to -117 to -312 ps with the first slip, and the model's
       split at slow_hot to 92 mV (184 mV without) with the second, while
       the column's own rows still passed.
   * - R13
     - minor
     - ``signoff sim ... macro --schematic`` failed, because the decks set
       the output latch on names that only the extraction has.
     - The decks hold the slice's ``strobe``, ``dl`` and ``dlb`` in the
       operating point, nets that both views name.
     - One macro run each way at typ, pattern 0, outside CI: extracted
       2.5933 ns, 6.5613 pJ; schematic 1.9418 ns, 4.8942 pJ; 0 bit errors in
       both.
   * - R14
     - minor
     - No mismatch sample failed a read in either mode at 1.5 or 1.35 V (200
       samples), so the screen's escapes and overkill cannot be measured
       where it matters.
     - None yet.
     - Open. Samples at the supply where normal reads begin to fail, as a
       make target recorded in the datasheet.

Review of the read-energy plan
------------------------------

The plan's steps for read energy were reviewed before they were built
(E1 to E7). Each is answered here by runs of commit e6f8926, whose benches
carry the phase trunks' full load on the circuit of commit 9bbc2d9: the
column, gap and write benches nominal with the slice extracted at the five
corners, and the slice's configuration; the macro's figures are the CI run
of commit 9bbc2d9.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Finding
     - Fix or reason for none
     - Test or run here
   * - E1
     - serious
     - A selector and trunk shared by four slices add to the fixed delay
       after a tap, so a tap chosen first can miss the share.
     - The normal tap was chosen last, at s7, once the isolation pair's
       buffer had set the delay (s5 gave 56.7 to 58.6%).
     - test_share_pct 47.7 to 52.9% at the five corners, 47.8 to 52.3% at
       both crossings; 50.0 to 53.6% and 49.8 to 53.6% on commit b0fa22e,
       whose test tap is a nand2 with tm.
   * - E2
     - serious
     - A quarter of the dummy cells is not a quarter of the load.
     - Two dummy cells, the chain's first gate and 2 fF of wire on a
       quarter inverter, with the nand2's pull-down sized so the dummy
       wordline keeps step.
     - dummy_lead_ps -20 to +30 ps at the five corners. With wl_en by
       group (commit b0fa22e) the dummy's enable carries a group's load
       through a group's gates: -11 to +21 ps, and 10 and 39 ps at the
       crossings.
   * - E3
     - serious
     - A wordline or mux end early or late against phase S moves the share
       or leaves the bitlines swinging.
     - The isolation pair ends the read on each slice's own phase S. The
       wordline still ends through wl_en and the row driver.
     - mux_off_ps 10 to 23 ps against tenths of the test window of 44 to
       108 ps. Not met for the wordline, 95 to 182 ps after phase S, and
       34 to 83 ps on commit b0fa22e, whose normal wordline end comes from
       s5, two stages ahead of phase S (signoff/pending).
   * - E4
     - serious
     - The column selects' budget did not cover a mux switched twice a
       read, and phase generation needs about 0.4 pJ.
     - The pmos selects are a static decode of the latched address and
       the nmos selects rise in writes only.
     - Column decoder and mux selects 0.17 pJ a read in the energy bench;
       the select opens 5.6 ns (typ) and 6.1 ns (slow_cold) before the
       wordline in the column bench.
   * - E5
     - minor
     - A lighter pair raises the offset and so the gap's need.
     - The pair stayed at 2/0.5 fingers, since 2/0.35 gave 5.7 mV of sigma
       on the schematic; the gap grew to eight stages from the gap bench's
       need at dV0 of 23 mV.
     - offset_sigma 4.30 mV on the extraction (CI run of commit 9bbc2d9);
       gap_slack 223 ps of 640 ps at disturb_hot, 35%, and 180 ps, 28%,
       once the gap bench's replica took the pair's length
       (doc/failures.rst).
   * - E6
     - minor
     - A gate that quiets the chain between the taps would be an unlike
       stage, and a test-mode write still needs the write tap.
     - The chain is gated by write after the normal tap (s8 is a nand2);
       no gate sits between s1 and s7.
     - The write bench in both modes: write_margin at least 349 ps, and
       501 ps on commit b0fa22e, whose wordline end in normal reads has its
       own tap line from s5 beside the chain.
   * - E7
     - serious
     - The first steps alone read 3.85 pJ on the schematic.
     - Every step built except wl_en by group and the quiet test tap line
       (signoff/pending); both are built on commit b0fa22e.
     - read_energy 4.62 pJ in the macro at typ with the slice extracted
       (CI run of commit 9bbc2d9), 3.58 pJ on the schematic (energy bench);
       4.67 pJ in the energy bench and 4.49 pJ in the macro on commit
       b0fa22e; the row stays pending.
   * - E8
     - minor
     - Found after the build: the near groups' wl_en carried less wire than
       the dummy enable, so their share reached 62.4% at disturb_hot.
     - Every wl_en carries the far group's 10 fF.
     - test_share_groups, five corners.

The changed plan (one phase generator, an isolation pair on each slice's
phase S, static read selects, the head switch held on in precharge) went to
one fresh reviewer, who had the specification and that plan alone and ran
nothing. The findings and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Finding
     - Fix or reason for none
     - Test or run here
   * - F1
     - serious
     - The plan did not say where the energy goes, so the steps could not be
       ranked.
     - The energy bench's table by net (tools/net_energy.py) ranked each
       change as it was built.
     - doc/energy.rst, by net.
   * - F2
     - serious
     - At the clock fall the isolation pair could rejoin the bitlines while
       the strobe is still open.
     - Phase S ends two gates after the clock, on the precharge chain's
       second inverter, while the strobe ends on the clock itself.
     - 0 bit errors in the macro at every corner, both patterns, and in
       test mode (CI run of commit 9bbc2d9).
   * - F3
     - serious
     - The isolation pair on MN3's buffer stays on while the tail already
       conducts.
     - The pair has its own inv4, so it is off 10 to 23 ps after phase S on
       a lighter edge than MN3's.
     - mux_off_ps at the five corners; offset_sigma 4.30 mV.
   * - F4
     - serious
     - Local buffers can skew phase S against phase L between slices.
     - Each slice's three buffers are alike and drawn alike; the trunk is
       a lumped capacitor in the macro.
     - phase_s_skew_ps 0 in the macro at every corner of the CI run of
       commit 9bbc2d9, which only says that the four slices are the same
       extraction. That the trunks were lighter in the benches than in the
       macro was found by the model's row in that run (doc/failures.rst).
   * - F5
     - serious
     - MP6's turn-off kicks the head above vdd whatever its timing.
     - A dummy PMOS on phase L takes back most of the kick.
     - head_over_mv 33 to 59 on the extraction, over the 50 mV aim at
       slow_cold; with the dummy widened from 2.2 to 2.6 um (commit
       b0fa22e), 23 to 44 mV at the five corners and 23 and 19 mV at the
       crossings.
   * - F6
     - minor
     - A minimum PMOS pair adds offset.
     - MP4 and MP5 at 1/0.5 gave the same sigma as at 0.42/0.15 (5.41
       against 5.43 mV, 24 samples, schematic), so they stay minimum.
     - offset_sigma 4.30 mV on the extraction.
   * - F7
     - minor
     - Gates added after the tap raise the share.
     - As E1.
     - test_split_share at the five corners and the crossings.
   * - F8
     - minor
     - The saving of a static select depends on the address order.
     - None here: the energy bench reads words 0 to 3 of one row, so the
       column changes on every read, as it does in the macro's serpentine
       except where a row ends. That is the costlier order for the static
       selects.
     - Not run in a same-column order.
   * - F9
     - minor
     - A write driver on an nmos select that follows the latched write
       could fight the precharge.
     - The write driver is enabled by we, which rises with wl_en and falls
       at the write tap, so it is off in the low phase.
     - precharge_restore_ps 2.72 ns at slow_cold in the write bench (2.81 ns
       on commit b0fa22e);
       setup_wen 226 ps at slow_cold.
