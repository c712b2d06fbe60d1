# FLEST

FLEST is a 256-bit six-transistor SRAM macro for a SKY130 microcontroller:
16 rows by 16 columns, read and written as 64 words of 4 bits through 4:1
column muxes, at 50 MHz from 1.5 to 1.95 V and -40 to 105 C. Each bit has a
full-complementary sense latch that fires in two phases from an inverter
timing chain that starts at a dummy wordline. A test-mode pin (tm) moves
phase S and the wordline end from the chain's normal tap (s7) to its early
tap (s1), so a tester reads every word with about half the normal bitline
split, and a part that passes in test mode keeps that margin in normal mode.

Every device is nfet_01v8 or pfet_01v8 of sky130A. The leaf cells are xschem
schematics in `cells/`, the levels above are SPICE in `spice/`, the benches
are plain ngspice decks in `benches/`, and the sense slice is drawn by the
Magic script `layout/sense_slice.tcl`.

```
 clk ─► input latches ─► row predecode (NAND2) ─► row select (NOR2) ─► WL drivers (NAND2 + INV) ─► 16 wordlines
  │     cen wen a d tm                                                        ▲ wl_en
  │                                                       dummy WL driver ─► dummy wordline (8 cells on vss)
  │                                                              ▲ dummy_en         │
  └──► gated clock ck, ck_n ── wl_en, dummy_en, pre_n ───────────┘                  ▼
                     timing chain s1..s13 from the dummy wordline ── tap lines (s1 test, s7 normal, s13 write)
                        │   end selector ─► wl_en end, mux end (column decoder NAND2), write enable
                        ▼
       4 sense slices, one a bit: 4 x (precharge, TG mux), write driver, tap selector, phase S, gap,
       phase L and strobe drivers, sense latch, output latch ──► q[3:0]              16 x 16 array
```

doc/timing.rst describes the timing, doc/datasheet.rst is the datasheet,
and doc/sense_slice_layout.png shows the drawn slice.

A timed real-number model (model/flest_model.sv) stands for the macro in
logic simulation. Its bench runs the column, setup and hold, gap and offset
decks at each corner, derives the model's parameters from them, and holds
its access time against a short transistor read of the whole macro. The
March C- self-test controller (rtl/march_bist.sv) runs over the model in
Icarus and goes through the stock OpenROAD flow to sky130_fd_sc_hd.

## Results

The figures below carry the slice's extraction wherever a bench holds the
slice, and come from the clean-clone CI run of commit d5b1281 (`.ci/run`
with an empty HOME, 8 cores, 6 jobs; its own table is
`build/signoff/flest/spec/table.md`, and each run's log is under
`build/signoff/flest/spec/`), which ran ngspice with `trtol=1` (Run time).
The slice's DRC, LVS and offset are that run's `signoff run
signoff/slice.toml`. The macro's figures are equal to those of the CI runs
of commits 37e0df7 and fabee27.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typ | 0 bit errors | 0 | typ, patterns 0 and 1 |
| bit_errors | 0 bit errors | 0 | all five corners, patterns 0 and 1 (access 2.31 ns at disturb_hot, 3.97 ns at write_cold) |
| access_time | at most 6.0 ns, extracted | 5.18 ns | slow_cold, pattern 0 (slow_hot 4.45 ns, typ 2.59 ns) |
| offset_sigma | at most 10 mV, extracted | 2.81 mV | typ, 1.5 V, 100 samples, in both configurations (the slice's: SIGNOFF PASS) |
| column_reads | 0 failed reads | 0 | slow_cold and slow_hot, 100 samples each; 0 at every corner nominal |
| column_reads_1v35 (stretch) | 0 failed reads | 0 | slow_cold and slow_hot at 1.35 V, 100 samples each |
| split | at least 100 mV | 235 mV | slow_hot, nominal (typ 316 mV) |
| test_split_share | 40 to 60% | 49.6 to 53.6% | every corner, nominal (49.4 to 54.1% with both crossings, commit 37e0df7) |
| test_reads | 0 failed reads | 0 | every corner, nominal, both data |
| read_energy | at most 3.0 pJ | 6.56 pJ, pending | typ, pattern 0 |
| address_pass | 0 bit errors | 0 | typ, pattern 2 |
| test_mode_pass | 0 bit errors | 0 | typ, patterns 0 and 1, tm 1 |
| old_row_peak | at most 10% of vdd | 0.03% | every corner, nominal, 20 ps before the latch's last moment |
| write_margin | at least 0 ps | 273 ps | disturb_hot, both modes, nominal |
| write_mismatch | at least 0 ps | 704 ps | write_cold, 100 samples |
| disturb_mismatch | 0 flipped cells | 0 | disturb_hot, 100 samples |
| gap_slack | at least 0 ps | 52 ps of a 306 ps gap | disturb_hot, nominal |
| model_access | at most 10% | 2.14% | slow_cold (1.46 to 2.14% over the five corners), model against a five-read transistor run of the whole macro |
| setup_address, setup_data, setup_wen | at most 250 ps | 101, 78, 107 ps | slow_cold, schematic |
| hold_address, hold_data, hold_wen | at most 100 ps | 10, 2, 2 ps | disturb_hot, schematic |
| bist_bench, bist_reset | 0 failures, 0 unknown outputs | 0, 0 | March C- over the model in Icarus, both modes, 11 fault cases (one listed miss) |
| bist_setup_slack, bist_hold_slack | at least 0 ns | 12.09, 0.18 ns | stock flow, slow and fast sky130_fd_sc_hd corners, 5% derate |
| bist_route | 0 violations | 0 | stock flow, 77 by 77 um die |
| slice drc, lvs | clean | clean | `signoff run signoff/slice.toml`, 11.2 by 64.6 um |

The rows that are not met are listed in `signoff/pending`, which `make
test` prints: read_energy, the CI budget, the listed miss among the
planted faults (phase_l_on_phase_s) and the listed miss among the
controller's cases (coupling_in_word).

## Read timing budget

Stage by stage from clk to q in a normal read, at the slow corners with the
drawn slice extracted. The simulated figures are the nominal column bench on
commit 37e0df7 (`signoff sim signoff/flest.toml column --corner
slow_cold,slow_hot --samples 0`, which prints each stage of its first read),
whose clock comes from a bench driver without the macro's clock buffers and
input latches. The macro's own clk-to-q is in the last line.

| Stage | Budget (ns) | slow_cold (ns) | slow_hot (ns) |
|---|---|---|---|
| clk to ck_n (nand2) | 0.25 | 0.20 | 0.26 |
| ck_n to ck_late_n (2 inverters) | 0.40 | 0.36 | 0.31 |
| ck_late_n to wl_en (wide nor2, 16 rows) | 0.35 | 0.33 | 0.23 |
| wl_en to wordline 50% (nand2, inverter) | 0.50 | 0.51 | 0.41 |
| window, wordline to phase S | 1.40 | 1.45 | 1.22 |
| gap, phase S to phase L | 0.50 | 0.73 | 0.65 |
| phase L to strobe (nor2, 2 inverters) | 0.35 | 0.57 | 0.47 |
| strobe to q (output latch) | 0.30 | 0.55 | 0.47 |
| total, column bench | 4.05 | 4.69 | 4.01 |
| macro clk to q, with clock buffers and latches, against 5.0 ns | 4.50 | 5.18 | 4.45 |

The slice's own stages, from the phase-S gates to q, run 1.5 to 1.8 times
slower on the extraction than on the schematic, and put the macro at
slow_cold over the 5.0 ns aim, though under the specification's 6 ns.

## Read energy

The energy bench (`make energy`, benches/energy.sp) gives each block its own
supply and reads four words that toggle q, then writes one and idles one
cycle, at typical (1.8 V, 27 C). A read is the mean of the last three reads,
each from its clock rise to the next. The schematic column is the design
before the slice was drawn (normal tap s5), with the default step control;
the extracted one is the design as it stands, `signoff sim` of the energy
bench on commit 37e0df7 with `trtol=1`.

| Block | Budget (pJ) | Schematic (pJ) | Slice extracted (pJ) |
|---|---|---|---|
| timing chain and phase drivers (with pre_n, wl_en and the tap lines) | 1.00 | 2.37 | 3.23 |
| bitline precharge | 0.40 | 0.84 | 0.82 |
| decoders, wordline drivers and the selected wordline | 0.45 | 0.69 | 0.72 |
| sense amplifiers and write drivers | 0.30 | 0.48 | 0.80 |
| output latches and q | 0.30 | 0.36 | 0.71 |
| dummy row | 0.25 | 0.26 | 0.26 |
| input latches and clock | 0.20 | 0.20 | 0.20 |
| array cells | 0.00 | 0.00 | 0.00 |
| total, against 3.0 pJ | 2.90 | 5.20 | 6.73 |

With the slice extracted, a write cycle takes 5.01 pJ and a clocked idle
cycle 0.11 pJ. The macro's own read_energy at typical is in the results
table. The row read_energy
stays in signoff/pending after three recorded attempts, each measured with
the energy bench at typical on the schematic, with the default step
control:

| Attempt | Change | Read energy (pJ) |
|---|---|---|
| first build (macro, CI run of commit 39b2739) | | 6.40 |
| 1 | taps off the dummy-wordline chain, dummy cells on vss, phase S and phase L off before precharge, wl_en in the row driver | 5.58 |
| 2 | unit inverters in the chain, lighter selectors and mux, no clock on the mux gate | 5.20 |
| 3 | wl_en straight from the end selector, ending the wordline two gates sooner (not kept: the share reached 60.9% at disturb_hot) | 5.15 |

## Crossings

Run once outside CI with `make crossings` (tools/crossings.py), which takes
each bench's deck from `signoff sim` at typ and swaps its process, supply and
temperature, R and C low. Nominal, slice extracted, on commit 37e0df7.

| Bench | Figure | ff, 1.95 V, -40 C | ff, 1.5 V, 105 C |
|---|---|---|---|
| column | normal split, bitline (mV) | 414 to 466 | 211 to 244 |
| column | test share (%) | 49.4 to 50.3 | 53.0 to 54.1 |
| column | failed reads, normal and test | 0, 0 | 0, 0 |
| write | least write margin (ps) | 391 | 362 |
| gap | gap, needed, slack (ps) | 254, 133, 121 | 400, 303, 98 |
| race | old row's peak (% of vdd) | 0.03 | 0.03 |
| macro, pattern 0 | bit errors | 0 | 0 |
| macro, pattern 0 | access (ns) | 1.92 | 3.00 |

No block failed at the crossings, so no crossing became a row.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | a rising edge starts an access; the high phase is the access, the low phase precharges |
| cen | in | chip enable, active low |
| wen | in | write enable, active low |
| a[5:0] | in | word address: a[5:2] selects the row, a[1:0] the column of each 4:1 mux |
| d[3:0] | in | write data |
| tm | in | test mode: wordline end and phase S from the early tap |
| q[3:0] | out | read data, held through writes and idle cycles until the next read |
| vdd, vss | supply | one supply, 1.5 to 1.95 V |

cen, wen, a, d and tm pass through latches that are transparent while clk is
low. Bit i of a word lives in columns 4i to 4i+3.

## Using it

Two commands set everything up:

| Command | What it does |
|---|---|
| `make` | netlists the cells and runs the whole macro at typical (both patterns, the address pass and test mode), showing its progress each minute and ending with signoff's table of bit_errors, access_time, read_energy and the passes against their limits; it exits 0 when every run gave its figures, met or not |
| `make test` | builds everything from source, draws the slice, runs the unit tests, runs `signoff run` whole on `signoff/flest.toml` and `signoff/slice.toml`, and prints `signoff/pending` |

Other targets:

| Command | What it does |
|---|---|
| `make yield` | runs the model bench at slow_cold and slow_hot at 1.35 to 1.95 V and writes the model's read yield to doc/yield.csv and doc/yield.png |
| `make plots` | reruns the column bench at slow_hot for doc/read_waveforms.png, and draws doc/access_by_corner.png from the last `make test` |
| `make bist`, `make flow` | the controller's Icarus benches, and its stock flow |
| `make energy`, `make crossings`, `make picture` | the energy bench, the crossings, and the layout's picture |
`.ci/run` installs what it uses and calls `make test`.

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice 45, xschem, Magic, Icarus Verilog 13, Yosys, OpenROAD, GNU make and
Python 3 with pytest, the sky130A kit under `$PDK_ROOT` and the stock
OpenROAD flow under `$FLOW_HOME`. `make yield` and `make plots` also need
matplotlib (`python3 -m pip install matplotlib`), which CI does not use. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the
verdict is SIGNOFF OPEN.

## Run time

Every simulation runs on one thread with ngspice's `trtol=1` (`[spice]` in
signoff/flest.toml and signoff/slice.toml), and the macro deck adds device
bypass. A bench idles between cycles with steps of up to 1 ns. Each macro run holds about 2.1 GB, so `make test` runs as
many jobs as there are cores or 3 GB blocks of free memory, whichever is
fewer.

| Bench | Seconds a run | Runs in CI | CPU-minutes |
|---|---|---|---|
| macro (13 row runs) | 1739 | 13 | 377 |
| column (5 corners, 400 mismatch samples, 15 for three faults) | 24.5 | 420 | 172 |
| write (5 corners, 100 samples) | 24.5 | 105 | 43 |
| disturb (100 samples) | 30.9 | 100 | 51 |
| offset (100 samples here, 100 in the slice's configuration) | 6.5 | 200 | 22 |
| model (5 corners, 5 for the model fault) | 186 | 10 | 31 |
| setup_hold (5 corners) | 78 | 5 | 7 |
| race (5 corners) | 72 | 5 | 6 |
| gap (5 corners, 5 for the phase-L fault) | 11.6 | 10 | 2 |
| flow (stock flow, once) | 156 | 1 | 3 |
| bist (once, and once for the logic fault) | 3.1 | 2 | 0.1 |
| total | | 871 | 714 |

The seconds a run are the mean wall time of each bench's runs in the
clean-clone CI run of commit d5b1281, one thread each (the flow's OpenROAD
steps use every core for a few seconds), the runs are those that the rows,
samples and faults ask for, and the total is their product. For its first
ten minutes a 100-sample column sweep ran beside it by mistake, which slowed
the eight macro runs that started then: the macro's runs took 1467 to
2066 s, where the CI run of commit fabee27, alone on the machine, took 1531
to 1578 s. The model bench spends 79 to 122 s of its 175 to 216 s in its five-read
transistor run of the whole macro, 61 s in its eight offset samples and
about 35 s in the column, setup_hold and gap decks (typ and slow_cold).
That run took 6892 s (115 minutes) on 8 cores with 6 jobs: 5861 s for the
rows, 915 s for the faults and the rest for the slice's configuration.

CI is far over the 250 CPU-minutes that a 2-core machine can spend within
CI's 120 minutes, and over the 45 minutes on 8 cores. This is not met, and
signoff/pending lists it (ci_cpu_budget). Three attempts are recorded, and
the parts added since (the model, the controller and setup and hold) cost
49 CPU-minutes more:

| Attempt | Change | CI CPU-minutes |
|---|---|---|
| before | default step control, 100 to 200 ps maximum step, three faults on the macro | 511 |
| 1 | simulator levers alone (device bypass, a 1 ns step, trtol 14), each run with and without on commit 84bb66d; none kept, because each moved a figure by more than 1% | 511 |
| 2 | `trtol=1`, which the figures' accuracy needs (doc/failures.rst, Step control that did not control), with device bypass and a 1 ns idle step, faults still on the macro (from the per-run figures) | 754 |
| 3 | the decoder and layout faults aimed at the column bench (rows split and test_reads) in place of three macro runs | 665 |
| after 3 | the model, its fault, the controller, its flow and setup and hold added (CI run of commit d5b1281) | 714 |

The second attempt found why the first failed: with the default step
control the figures moved by up to 20% with any setting, so no lever could
agree within 1% with a run that was itself that far from converged. Against
a reference run at chgtol 1e-18, reltol 1e-4, trtol 1 and a 20 ps step,
which took 3 to 16 times the CPU (not run for the macro, where that would
take about 6 CPU-hours):

| Figure, typ unless noted | Default, 100 ps step | trtol=1, 1 ns step | Reference |
|---|---|---|---|
| column, normal split (mV) | 409.9, 345.8 | 358.5, 318.0 | 355.0, 315.1 |
| column, test share (%) | 50.7, 52.7 | 51.8, 50.6 | 52.1, 50.8 |
| column, window (ps) | 1005.6 | 942.8 | 939.0 |
| column slow_cold, normal split (mV) | 700.3, 632.9 | 644.3, 579.2 | 640.3, 576.2 |
| column slow_cold, window (ps) | 1873.8 | 1803.5 | 1800.8 |
| write, least margin (ps) | 498.0 | 420.3 | 414.2 |
| disturb, peak (mV) | 50.6 | 51.2 | 51.3 |
| gap, slack (ps, 5 ps step in all three) | 144.8 | 144.8 | 144.7 |
| offset (mV) | -2.703 | -2.699 | -2.745 |
| race, old row's peak (%) | 0.0252 | 0.0274 | 0.0263 |
| macro pattern 0, access (ns), bypass in the second | 2.7373 | 2.5937 | not run |

These column runs hold columns 2 and 3 as columns 0 and 1 (the bench now
holds their inverse); the write, disturb, gap, race and offset runs are
their decks at commit 86f4d23. Device bypass, with and without, each on
the new settings:

| Figure | typ, bypass | typ, without | slow_cold, bypass | slow_cold, without |
|---|---|---|---|---|
| column, normal split (mV) | 359.3, 315.9 | 359.7, 315.9 | 648.4, 577.8 | 648.3, 577.5 |
| column, test share (%) | 51.95, 50.56 | 51.79, 50.58 | 50.15, 49.76 | 49.97, 49.59 |
| column, failed reads, normal and test | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| write, margins (ps) | 420.2 to 432.6 | 420.3 to 432.5 | 1141 to 1168 | 1141 to 1168 |
| disturb, failures, peak (mV) | 0, 51.20 | 0, 51.19 | 0, 37.47 | 0, 37.43 |
| gap, slack (ps) | 144.6 | 144.8 | 482.7 | 482.9 |
| race, old row's peak (%) | 0.0279 | 0.0274 | 0.0250 | 0.0265 |
| offset (mV) | -2.742 | -2.699 | -2.092 | -2.139 |
| macro pattern 0, bit errors | 0 | 0 | 0 | 0 |
| macro pattern 0, access (ns) | 2.5937 | 2.5941 | 5.1757 | 5.1648 |
| macro pattern 0, read energy (pJ) | 6.5613 | 6.5613 | 4.5694 | 4.5691 |
| macro pattern 0, CPU (s) | 1448 | 1833 | 1826 | 2351 |

The typical pair ran beside each other and a few short runs, the slow_cold
pair beside the CI run, so their CPU compares within each pair only.

Bypass moved the offset by 1.6 to 2.2% and the race's peak, a fraction of
a millivolt, by 1.8 to 5.6%, and no other figure by more than 0.4%. It saves
about 21% of a macro run and nothing measurable on the short benches, so
only the macro deck turns it on. The CI run of commit 37e0df7 had it on in
every bench but the offset and race benches; the figures in this page from
that run carry it.

## Documents

- `doc/datasheet.rst`: ports, timing, setup and hold, electrical figures, read yield and the test-mode procedure
- `doc/timing.rst`: the read and write timing, with its figures per corner
- `doc/design_review.rst`: the review findings and the run that answers each
- `doc/failures.rst`: design failures met on the way, with cause and fix
