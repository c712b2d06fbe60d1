# FLEST

FLEST is a 256-bit six-transistor SRAM macro for a SKY130 microcontroller:
16 rows by 16 columns, read and written as 64 words of 4 bits through 4:1
column muxes, at 50 MHz from 1.5 to 1.95 V and -40 to 105 C. Each bit has a
full-complementary sense latch that fires in two phases from an inverter
timing chain that starts at a dummy wordline. A test-mode pin (tm) moves
phase S and the wordline end from the chain's normal taps (s7 and s5) to
its early tap (s1), so a tester reads every word with about half the normal bitline
split, and a part that passes in test mode keeps that margin in normal mode.
One phase generator serves the four bits, and an isolation pair in each bit
cuts its sense nodes off the bitlines on its own phase S.

Every device is nfet_01v8 or pfet_01v8 of sky130A. The leaf cells are xschem
schematics in `cells/`, the levels above are SPICE in `spice/`, the benches
are plain ngspice decks in `benches/`, and the sense slice is drawn by the
Magic script `layout/sense_slice.tcl`.

```
 clk ─► input latches ─► row predecode (NAND2) ─► row select (NOR2) ─► WL drivers (NAND2 + INV) ─► 16 wordlines
  │     cen wen a d tm            │ group selects                             ▲ wl_en0..3, one a group of 4 rows
  │                               │               quarter dummy WL driver ─► dummy wordline (2 cells on vss)
  │                               ▼                              ▲ dummy_en         │
  └──► gated clock ck, ck_n ── wl_en0..3, dummy_en, pre_n ───────┘                  ▼
                                  │  timing chain s1..s13 from the dummy wordline, taps s1 (test), s5 (end), s7, s13 (write)
                                  │     end selector ─► wl_en     phase selector ─► phase S, 8-stage gap, phase L,
                                  │                                                 strobe: three trunks
                                  ▼                                                    ▼
  column decoder: static PMOS selects from a[1:0],      4 sense slices, one a bit: 4 x (precharge, mux) on the
  NMOS selects in writes only ─────────────────────►    data lines, write driver, isolation pair, sense latch,
                                                        output latch, local buffers of the trunks ──► q[3:0]
                                                                                              16 x 16 array
```

doc/datasheet.rst is the datasheet with the ports and the test-mode
procedure, doc/timing.rst describes the timing, and
doc/sense_slice_layout.png shows the drawn slice.

A timed real-number model (model/flest_model.sv) stands for the macro in
logic simulation. Its bench runs the column, setup and hold, gap and offset
decks at each corner, derives the model's parameters from them, and holds
its access time against a short transistor read of the whole macro. The
March C- self-test controller (rtl/march_bist.sv) runs over the model in
Icarus and goes through the stock OpenROAD flow to sky130_fd_sc_hd.

## Results

The figures below carry the slice's extraction wherever a bench holds the
slice; the array, decoders and timing chain are schematics. They come from
the clean-clone CI run of commit 674a227 (`.ci/run` with an empty HOME, 8
cores, 8 jobs; its own table is `build/signoff/flest/spec/table.md`, and
each run's log is under `build/signoff/flest/spec/`). The slice's DRC, LVS
and offset are the same run's `signoff run signoff/slice.toml`, which ended
SIGNOFF PASS; `signoff run signoff/flest.toml` ended SIGNOFF OPEN on
read_energy alone, which `signoff/pending` holds.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typ | 0 bit errors | 0 | typ, patterns 0 and 1 |
| bit_errors | 0 bit errors | 0 | all five corners, patterns 0 and 1 (access 2.59 ns at disturb_hot, 4.26 ns at write_cold) |
| access_time | at most 6.0 ns, extracted | 5.66 ns | slow_cold, pattern 1 (slow_hot 4.85 ns, typ 2.88 ns) |
| offset_sigma | at most 10 mV, extracted | 4.38 mV | typ, 1.5 V, 100 samples, in both configurations |
| column_reads | 0 failed reads | 0 | slow_cold and slow_hot, 100 samples each; 0 at every corner nominal |
| column_reads_1v35 (stretch) | 0 failed reads | 0 | slow_cold and slow_hot at 1.35 V, 100 samples each |
| split | at least 100 mV | 243 mV | slow_hot, nominal (typ 322 mV) |
| test_split_share | 40 to 60% | 49.6 to 53.5% | every corner, nominal, critical column (row 15) |
| test_share_groups | 40 to 60% | 51.4 to 56.2% | every corner, nominal, whole macro, a word of each data in rows 1 and 15 |
| test_reads | 0 failed reads | 0 | every corner, nominal, both data |
| read_energy | at most 3.0 pJ | 4.48 pJ, pending | typ, pattern 0 (4.62 pJ in the CI run of 9bbc2d9, 6.43 pJ before the read path was lightened) |
| address_pass | 0 bit errors | 0 | typ, pattern 2 |
| test_mode_pass | 0 bit errors | 0 | typ, patterns 0 and 1, tm 1 |
| old_row_peak | at most 10% of vdd | 0.02% | every corner, nominal, 20 ps before the latch's last moment |
| write_margin | at least 0 ps | 495 ps | disturb_hot, both modes, nominal |
| write_mismatch | at least 0 ps | 1231 ps | write_cold, 100 samples |
| disturb_mismatch | 0 flipped cells | 0 | disturb_hot, 100 samples |
| gap_slack | at least 0 ps | 176 ps of a 645 ps gap | disturb_hot, nominal |
| model_access | at most 10% | 4.15% | write_cold (2.82 to 4.15% over the five corners) |
| model_split | at least 100 mV | 163 mV | slow_hot, model, sense-node split in normal mode |
| setup_address, setup_data, setup_wen | at most 250 ps | 158, 80, 78 ps | slow_cold, schematic |
| hold_address, hold_data, hold_wen | at most 100 ps | 7, 2, 7 ps | disturb_hot, schematic |
| bist_bench, bist_reset | 0 failures, 0 unknown outputs | 0, 0 | March C- over the model in Icarus, both modes, 11 fault cases (one listed miss) |
| bist_setup_slack, bist_hold_slack | at least 0 ns | 12.09, 0.18 ns | stock flow, slow and fast sky130_fd_sc_hd corners, 5% derate |
| bist_route | 0 violations | 0 | stock flow, 77 by 77 um die |
| slice drc, lvs | clean | clean | `signoff run signoff/slice.toml`, 616 um2 at 11.2 um wide |

Read energy by group of nets, from the energy bench at typ with the slice
extracted (`make energy`, `signoff sim` on commit b0fa22e; 6.59 pJ before
the read path was lightened, doc/energy.rst):

| Group of nets, one read | Now (pJ) | Budget (pJ) |
|---|---|---|
| clock buffers and input latches | 0.24 | 0.20 |
| ck, ck_n and pre_n | 0.58 | 0.45 |
| chain, tap lines, wl_en and the wordline end | 0.55 | 0.35 |
| phase generation and the slices' phase buffers | 1.12 | 0.35 |
| column decoder and mux selects | 0.17 | 0.15 |
| row decoder, wordline and dummy wordline | 0.37 | 0.30 |
| bitlines and precharge | 0.63 | 0.30 |
| sense amplifiers and sense nodes | 0.49 | 0.30 |
| output latches and q | 0.53 | 0.40 |
| total | 4.66 | 2.80 |

All seven planted faults were caught in the CI run of commit 674a227:
test_tap_on_normal (test_split_share), phase_l_on_phase_s (gap_slack),
column_decode_slip (split), saen_beside_dl (test_reads, a layout fault),
march_skip_read (bist_bench), model_gap_dropped (model_access_slow_cold)
and pass_gate_long (model_split).

What is not met is listed in `signoff/pending`, which `make test` prints:
read_energy, the CI budget, one item of the read-energy plan (the
wordline's end after phase S) and the controller's listed miss
(coupling_in_word).

## Using it

Two commands set everything up:

| Command | What it does |
|---|---|
| `make` | netlists the cells, writes the array and stimulus decks, draws the slice, and runs the whole macro at typical (both patterns, the address pass and test mode), showing its progress each minute and ending with signoff's table of bit_errors, access_time, read_energy and the passes against their limits; it exits 0 when every run gave its figures, met or not. On a clean clone with an empty HOME it took 19 minutes on 8 cores (commit ef89604) |
| `make test` | builds everything from source, draws the slice, runs the unit tests, runs `signoff run` whole on `signoff/flest.toml` and `signoff/slice.toml`, and prints `signoff/pending`. On a clean clone with an empty HOME it took 58 and 70 minutes on 8 cores (the CI runs of commits ef89604 and 6fa9e0a, each ending SIGNOFF OPEN on read_energy, held in `signoff/pending`) |

Other targets:

| Command | What it does |
|---|---|
| `make yield` | runs the model bench at slow_cold and slow_hot at 1.35 to 1.95 V and writes the model's read yield to doc/yield.csv and doc/yield.png |
| `make plots` | reruns the column bench at slow_hot for doc/read_waveforms.png, and draws doc/access_by_corner.png from the last `make test` |
| `make bist`, `make flow` | the controller's Icarus benches, and its stock flow |
| `make energy`, `make crossings`, `make picture` | the energy bench with its read energy by group and its ten largest nets, the crossings, and the layout's picture |

Each target builds the netlists, stimulus decks and layout that it simulates first
(tests/test_make_targets.py checks this on a copy of the tracked files).
`.ci/run` installs what it uses and calls `make test`.

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice 45, xschem, Magic, Icarus Verilog 13, Yosys, OpenROAD, GNU make and
Python 3 with pytest, the sky130A kit under `$PDK_ROOT` and the stock
OpenROAD flow under `$FLOW_HOME`. `make yield` and `make plots` also need
matplotlib (`python3 -m pip install matplotlib`), which CI does not use.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. While rows stand in `signoff/pending` the
verdict is SIGNOFF OPEN.

## Run time

The clean-clone CI run of commit ef89604 took 58 minutes on 8 cores with 8
jobs (3458 s for `make test`) and 434 CPU-minutes (user and system time of
`.ci/run`). The run of commit 674a227, whose benches and circuit are the
same, took 91 minutes and 693 CPU-minutes on a day when the cores slowed
each other more: every bench then ran 1.3 to 2.0 times as long a run. The
runs of ef89604, by bench (mean wall seconds of each bench's run folders,
each run on one thread; 674a227 in brackets):

| Bench | Seconds a run | Runs in CI | CPU-minutes |
|---|---|---|---|
| macro (13 row runs) | 1082 (1676) | 13 | 234 (363) |
| column (5 corners, 400 mismatch samples) | 10.3 (18.7) | 405 | 70 (126) |
| disturb (100 samples) | 21.4 (35.8) | 100 | 36 (60) |
| write (5 corners, 100 samples) | 15.2 (25.1) | 105 | 27 (44) |
| offset (100 samples here, 100 in the slice's configuration on one core) | 4.3, 10.0 (5.9, 17.7) | 200 | 24 (39) |
| race (5 corners) | 106 (214) | 5 | 9 (18) |
| share (5 corners) | 159 (208) | 5 | 13 (17) |
| setup_hold (5 corners) | 116 (163) | 5 | 10 (14) |
| gap (5 corners) | 16.9 (31.2) | 5 | 1.4 (2.6) |

The model bench (5 corners and the model's faults), the other faults, the
stock flow and the controller's benches are not in this table; in the CI
run of commit 1059cbb they took about 35 CPU-minutes together. Run to run,
the time here varies by up to 60%: the same benches took 434, 533 and 693
CPU-minutes in the runs of ef89604, 6fa9e0a and 674a227.

The run of ef89604 met the project's budget of 450 CPU-minutes and 60
minutes on 8 cores by 16 CPU-minutes and 2 minutes, and the runs of 6fa9e0a
(533 CPU-minutes, 70 minutes), 674a227 and 74f1091 (495 CPU-minutes, 66
minutes) did not; the specification's aim of 30 minutes is far out of
reach. `signoff/pending` lists both (ci_cpu_budget). The 13 whole-macro runs
alone take 234 to 363 CPU-minutes, so they need two rounds of the 8 cores.
The three runs of the project rows address_pass and test_mode_pass come
after every locked row's runs in signoff's queue, so they start only once
the mismatch samples are done (33 minutes into the rows of ef89604).
The ten locked macro runs took 178 CPU-minutes in that run, 918 to 1165 s
each, so 8 cores need two rounds of them (33 minutes there) and 2 cores
about 90 minutes, before the rest of the rows; the 30-minute aim stays out
of reach while the specification runs the whole macro at every corner.

Every simulation runs on one thread with ngspice's `trtol=1`. The levers
kept on top of it each moved every row's figure by less than 1% at typ and
slow_cold against the run without it; doc/run_time.rst has the whole
comparison, the ones that were not kept and the step-control reference:

| Lever | Where | CPU | Largest move, typ | Largest move, slow_cold |
|---|---|---|---|---|
| device bypass | macro | 0.78 to 0.79 | 0.02% | 0.21% |
| `trtol=2` | macro | 0.86 | +0.67% (access) | +0.87% (access) |
| KLU with bypass | column, write, disturb | 0.40 to 0.63 (one loaded write run 1.21) | 0.30% (test share) | 0.40% (test split) |
| 1.35 V column samples stop after the normal reads | column | 0.61 | none | none |
| KLU | share | about 0.5 | under 0.01% | 0.05% (test share) |

Besides these, the macro decks' inputs now change as the clock falls,
which cut the time points of a cycle by a tenth and moved read energy by
-2% (doc/run_time.rst), and the faults of the model aim at rows of one
corner, because signoff runs each fault on one core.

## Documents

- `doc/datasheet.rst`: ports, timing, setup and hold, electrical figures, read yield and the test-mode procedure
- `doc/timing.rst`: the read and write timing, the read budget stage by stage, and the crossings
- `doc/energy.rst`: read energy by block and by net, and the attempts at its row
- `doc/run_time.rst`: CI's run time, the simulator levers and their comparisons
- `doc/design_review.rst`: the review findings and the run that answers each
- `doc/failures.rst`: design failures met on the way, with cause and fix
