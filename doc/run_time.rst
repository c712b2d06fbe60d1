Run time
========

Every simulation runs on one thread. The step is held to its truncation
error with ngspice's ``trtol=1`` (``[spice]`` in signoff/flest.toml and
signoff/slice.toml), because the default charge tolerance is larger than the
charge of most nodes here and left the step at its maximum through the edges
(doc/failures.rst, Step control that did not control). Benches idle between
cycles with steps of up to 1 ns.

On top of that we keep a few levers, each only where every row's figure
moves by less than 1% against the run without it, at typ and slow_cold:

.. list-table::
   :header-rows: 1

   * - Lever
     - Where
     - CPU against the run without it
     - Largest move of a row's figure
   * - device bypass
     - macro and the model's transistor read
     - 0.79 (typ), 0.78 (slow_cold)
     - 0.21% (access, slow_cold)
   * - ``trtol=2`` in place of 1
     - macro
     - 0.86 at both corners
     - 0.87% (access, slow_cold)
   * - KLU with device bypass
     - column, write, disturb; setup_hold since it was written
     - 0.53 to 0.61 (column), 0.55 (write, typ), 0.40 to 0.63 (disturb)
     - 0.40% (column's test split, slow_cold)
   * - a 1.35 V mismatch sample of the column stops after its normal reads
     - column
     - 0.61
     - none: the normal reads are the same lines of the same run
   * - KLU
     - share
     - about 0.5 (wall time beside other runs)
     - 0.05% (test share, slow_cold)

The 1.35 V samples serve the stretch row column_reads_1v35, which judges
the normal reads alone, and the screen (tools/screen.py), which reads their
normal reads too. The 1.5 V samples keep their test-mode reads, because the
screen reads those.

The share deck's solver was chosen by ``signoff sim`` of its deck at typ and
slow_cold on the circuit of commit 674a227, each variant beside four to
seven other runs. With KLU no figure moved by more than 0.05% against the
default solver, and a run took 235 to 238 s against 459 to 474 s.

Each job holds one ngspice run. A macro run peaks at about 1.9 GB, so
``make test`` runs as many jobs as there are cores or 2.2 GB blocks of free
memory, whichever is fewer: 8 on an 8-core machine with 24 GB. The cores
slow each other: the typical column deck of the CI run of commit 1059cbb
took 15.5 s of CPU alone, 18.2 s each with 4 at once, 19.5 s with 6 and
19.7 s with 8, so 8 jobs still do the most work an hour. The slice's
configuration runs on one core beside the macro's.

Comparisons
-----------

The macro's figures with ``trtol=1`` and ``trtol=2``, pattern 0, side by
side on commit 109053f's decks (``signoff sim signoff/flest.toml`` with the
second deck as a bench of its own; these six macro runs shared the 8 cores
with four to six other runs, so the seconds compare within this table
only):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, trtol=1
     - typ, trtol=2
     - slow_cold, trtol=1
     - slow_cold, trtol=2
   * - bit_errors, quiet_reads
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - access_ns
     - 2.5937
     - 2.6111 (+0.67%)
     - 5.1757
     - 5.2209 (+0.87%)
   * - read_energy_pj
     - 6.5613
     - 6.5700 (+0.13%)
     - 4.5694
     - 4.5669 (-0.05%)
   * - seconds
     - 3216
     - 2762
     - 3424
     - 2955

The short benches with and without KLU and bypass, nominal, on the same
decks (``signoff sim ... --samples 0``, both variants side by side, on a
loaded machine):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, without
     - typ, with
     - slow_cold, without
     - slow_cold, with
   * - column, normal split (mV)
     - 359.7, 315.9
     - 359.3, 315.9
     - 648.3, 577.5
     - 648.4, 577.8
   * - column, test split (mV)
     - 186.3, 159.8
     - 186.6, 159.7
     - 324.0, 286.4
     - 325.1, 287.6
   * - column, sense-node split (mV)
     - 276.7, 234.8
     - 276.3, 234.6
     - 332.8, 301.7
     - 332.4, 300.8
   * - column, test share (%)
     - 51.79, 50.58
     - 51.94, 50.56
     - 49.97, 49.59
     - 50.14, 49.76
   * - column, failed reads, normal and test
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - column, window, clk to q (ps)
     - 942.8, 2367
     - 942.8, 2366
     - 1803, 4745
     - 1804, 4746
   * - write, margins (ps)
     - 420.3 to 432.5
     - 420.2 to 432.6
     - 1141 to 1168
     - 1141 to 1168
   * - disturb, failures, peak (mV)
     - 0, 51.19
     - 0, 51.20
     - 0, 37.43
     - 0, 37.47
   * - seconds (column, write, disturb)
     - 60, 51, 151
     - 32, 28, 60
     - 51, 61, 137
     - 31, 74, 86

The write run at slow_cold with the lever took longer than without on that
loaded machine; ngspice's own count gives the write bench 0.72 of the CPU
with KLU alone on a quiet one.

Tried and not kept:

- KLU with bypass in the gap deck moved its slack by 2.5% and its fitted
  VDSAT by 11% at slow_cold.
- KLU in the race deck moved the old row's peak by 1.2% at typ.
- Device bypass on top of KLU in the share deck moved word 5's normal split
  by 1.42% and its share by 1.48% at slow_cold (0.50% at typ), and gained
  little time at slow_cold (229 against 235 s beside other runs).
- KLU in the offset deck left the figure unchanged but took 3.7 times the
  CPU, because its search runs many short transients.
- ``set ngbehavior=hs`` in place of signoff's ``hsa`` gave a column run
  46.3 s of CPU against 46.4 s.
- ``.option noopiter`` gave the macro no saving we could see beside the
  noise (2910 against 2955 s at slow_cold, 2803 against 2762 s at typ), and
  the column's operating point took 4.7 s of CPU against 3.8 s.

The macro's stimulus also changed in this round. Its inputs now change as
the clock falls, when the input latches open, as they do behind a
controller clocked on the same rising edge, instead of 5 ns before the
rise. That is a change of the bench, not a simulator lever, so its figures
stand as the CI run gives them. On the energy bench at typ (commit 10e8031
with the new stimulus, side by side with the old) a run took 1872 time
points against 2078 and 271 s of CPU against 301 s, and the read energy
moved from 6.73 to 6.59 pJ, because the old column's select now reopens for
a fraction of a nanosecond instead of 5 ns in the low phase.

Step control
------------

With the default step control the figures moved by up to 20% with any
setting, so no lever could agree within 1% with a run that was itself that
far from converged. Against a reference run at chgtol 1e-18, reltol 1e-4,
trtol 1 and a 20 ps step, which took 3 to 16 times the CPU (not run for the
macro, where that would take about 6 CPU-hours):

.. list-table::
   :header-rows: 1

   * - Figure, typ unless noted
     - Default, 100 ps step
     - trtol=1, 1 ns step
     - Reference
   * - column, normal split (mV)
     - 409.9, 345.8
     - 358.5, 318.0
     - 355.0, 315.1
   * - column, test share (%)
     - 50.7, 52.7
     - 51.8, 50.6
     - 52.1, 50.8
   * - column, window (ps)
     - 1005.6
     - 942.8
     - 939.0
   * - column slow_cold, normal split (mV)
     - 700.3, 632.9
     - 644.3, 579.2
     - 640.3, 576.2
   * - column slow_cold, window (ps)
     - 1873.8
     - 1803.5
     - 1800.8
   * - write, least margin (ps)
     - 498.0
     - 420.3
     - 414.2
   * - disturb, peak (mV)
     - 50.6
     - 51.2
     - 51.3
   * - gap, slack (ps, 5 ps step in all three)
     - 144.8
     - 144.8
     - 144.7
   * - offset (mV)
     - -2.703
     - -2.699
     - -2.745
   * - race, old row's peak (%)
     - 0.0252
     - 0.0274
     - 0.0263
   * - macro pattern 0, access (ns), bypass in the second
     - 2.7373
     - 2.5937
     - not run

These column runs hold columns 2 and 3 as columns 0 and 1 (the bench now
holds their inverse); the write, disturb, gap, race and offset runs are
their decks at commit 86f4d23.

Device bypass
-------------

Device bypass, with and without, each with ``trtol=1``, commit 37e0df7:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, bypass
     - typ, without
     - slow_cold, bypass
     - slow_cold, without
   * - column, normal split (mV)
     - 359.3, 315.9
     - 359.7, 315.9
     - 648.4, 577.8
     - 648.3, 577.5
   * - column, test share (%)
     - 51.95, 50.56
     - 51.79, 50.58
     - 50.15, 49.76
     - 49.97, 49.59
   * - write, margins (ps)
     - 420.2 to 432.6
     - 420.3 to 432.5
     - 1141 to 1168
     - 1141 to 1168
   * - disturb, failures, peak (mV)
     - 0, 51.20
     - 0, 51.19
     - 0, 37.47
     - 0, 37.43
   * - gap, slack (ps)
     - 144.6
     - 144.8
     - 482.7
     - 482.9
   * - race, old row's peak (%)
     - 0.0279
     - 0.0274
     - 0.0250
     - 0.0265
   * - offset (mV)
     - -2.742
     - -2.699
     - -2.092
     - -2.139
   * - macro pattern 0, bit errors
     - 0
     - 0
     - 0
     - 0
   * - macro pattern 0, access (ns)
     - 2.5937
     - 2.5941
     - 5.1757
     - 5.1648
   * - macro pattern 0, read energy (pJ)
     - 6.5613
     - 6.5613
     - 4.5694
     - 4.5691
   * - macro pattern 0, CPU (s)
     - 1448
     - 1833
     - 1826
     - 2351

The typical pair ran beside each other and a few short runs, the slow_cold
pair beside a CI run, so their CPU compares within each pair only. Bypass
moved the offset by 1.6 to 2.2% and the race's peak, a fraction of a
millivolt, by 1.8 to 5.6%, so those two decks keep it off. With KLU the
column, write and disturb benches now take it too (above).

CI budget
---------

The budget has been attempted four times. The first three aimed at 250
CPU-minutes and 45 minutes on 8 cores, the last two at 450 CPU-minutes and
60 minutes:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - CI CPU-minutes
     - Minutes on 8 cores
   * - before
     - default step control, 100 to 200 ps maximum step, three faults on
       the macro
     - 511 (sum of run times)
     - about 100
   * - 1
     - simulator levers alone (device bypass, a 1 ns step, trtol 14), each
       run with and without on commit 84bb66d; none kept, because each moved
       a figure by more than 1%
     - 511
     - about 100
   * - 2
     - ``trtol=1``, which the figures' accuracy needs, with device bypass
       and a 1 ns idle step, faults still on the macro
     - 754 (from the runs' figures)
     - not measured
   * - 3
     - the decoder and layout faults aimed at the column bench in place of
       three macro runs
     - 665
     - 112
   * - after 3
     - the model, its fault, the controller, its flow and setup and hold
       added (CI run of commit d5b1281, 6 jobs)
     - 714 (sum of run times)
     - 115
   * - 4
     - ``trtol=2`` in the macro deck; KLU and bypass in the column, write
       and disturb decks; 1.35 V column samples stop after their normal
       reads; the macro decks' inputs change as the clock falls; 8 jobs by
       memory; the slice's configuration beside the macro's; the model's
       faults on rows of one corner (CI run of commit 1059cbb)
     - 615 (user and system time), 650 (sum of run times)
     - 81

In the fourth attempt the rows took 77 minutes. The first round of eight
macro runs ended after 32 minutes, and the three project rows' macro runs
(address_pass, test_mode_pass) started 52 minutes in, once the 400 column
samples, the offset samples and the model ahead of them in signoff's queue
were done, and took 23 minutes more. The faults took 4 minutes, because
each runs on one core and the longest is one model run. With 615
CPU-minutes the 8 cores cannot finish in under 77 minutes whatever the
order, and the whole-macro runs are 354 of them. The 450 CPU-minute and
60-minute budget and the specification's 30-minute aim are listed in
signoff/pending (ci_cpu_budget).
