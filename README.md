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
slice, and come from the clean-clone CI run of commit 1059cbb (`.ci/run`
with an empty HOME, 8 cores, 8 jobs; its own table is
`build/signoff/flest/spec/table.md`, and each run's log is under
`build/signoff/flest/spec/`). The slice's DRC, LVS and offset are that
run's `signoff run signoff/slice.toml`, which ended SIGNOFF PASS. The
macro's configuration ended SIGNOFF OPEN, with read_energy its one open row.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typ | 0 bit errors | 0 | typ, patterns 0 and 1 |
| bit_errors | 0 bit errors | 0 | all five corners, patterns 0 and 1 (access 2.33 ns at disturb_hot, 3.97 ns at write_cold) |
| access_time | at most 6.0 ns, extracted | 5.22 ns | slow_cold, pattern 0 (slow_hot 4.50 ns, typ 2.61 ns) |
| offset_sigma | at most 10 mV, extracted | 2.81 mV | typ, 1.5 V, 100 samples, in both configurations |
| column_reads | 0 failed reads | 0 | slow_cold and slow_hot, 100 samples each; 0 at every corner nominal |
| column_reads_1v35 (stretch) | 0 failed reads | 0 | slow_cold and slow_hot at 1.35 V, 100 samples each |
| split | at least 100 mV | 235 mV | slow_hot, nominal (typ 316 mV) |
| test_split_share | 40 to 60% | 49.8 to 53.8% | every corner, nominal |
| test_reads | 0 failed reads | 0 | every corner, nominal, both data |
| read_energy | at most 3.0 pJ | 6.43 pJ, pending | typ, pattern 0 |
| address_pass | 0 bit errors | 0 | typ, pattern 2 |
| test_mode_pass | 0 bit errors | 0 | typ, patterns 0 and 1, tm 1 |
| old_row_peak | at most 10% of vdd | 0.03% | every corner, nominal, 20 ps before the latch's last moment |
| write_margin | at least 0 ps | 271 ps | disturb_hot, both modes, nominal |
| write_mismatch | at least 0 ps | 704 ps | write_cold, 100 samples |
| disturb_mismatch | 0 flipped cells | 0 | disturb_hot, 100 samples |
| gap_slack | at least 0 ps | 52 ps of a 306 ps gap | disturb_hot, nominal |
| model_access | at most 10% | 2.23% | slow_cold (1.57 to 2.23% over the five corners), model against a five-read transistor run of the whole macro |
| model_split | at least 100 mV | 183 mV | slow_hot, model, sense-node split in normal mode |
| setup_address, setup_data, setup_wen | at most 250 ps | 101, 78, 107 ps | slow_cold, schematic |
| hold_address, hold_data, hold_wen | at most 100 ps | 10, 2, 2 ps | disturb_hot, schematic |
| bist_bench, bist_reset | 0 failures, 0 unknown outputs | 0, 0 | March C- over the model in Icarus, both modes, 11 fault cases (one listed miss) |
| bist_setup_slack, bist_hold_slack | at least 0 ns | 12.09, 0.18 ns | stock flow, slow and fast sky130_fd_sc_hd corners, 5% derate |
| bist_route | 0 violations | 0 | stock flow, 77 by 77 um die |
| slice drc, lvs | clean | clean | `signoff run signoff/slice.toml`, 11.2 by 64.6 um |

All seven planted faults were caught in that run: test_tap_on_normal
(test_split_share), phase_l_on_phase_s (gap_slack), column_decode_slip
(split), saen_beside_dl (test_reads, a layout fault), model_gap_dropped
(model_access_slow_cold, a fault of the model), pass_gate_long
(model_split, a circuit slip that the model's split shows while the
column's own rows still pass) and march_skip_read (bist_bench).

What is not met is listed in `signoff/pending`, which `make test` prints:
read_energy, the CI budget and the controller's listed miss
(coupling_in_word).

## Using it

Two commands set everything up:

| Command | What it does |
|---|---|
| `make` | netlists the cells, writes the array and stimulus decks, draws the slice, and runs the whole macro at typical (both patterns, the address pass and test mode), showing its progress each minute and ending with signoff's table of bit_errors, access_time, read_energy and the passes against their limits; it exits 0 when every run gave its figures, met or not. On a clean clone with an empty HOME it took 25 minutes on 8 cores (commit 1059cbb) |
| `make test` | builds everything from source, draws the slice, runs the unit tests, runs `signoff run` whole on `signoff/flest.toml` and `signoff/slice.toml`, and prints `signoff/pending`. On a clean clone with an empty HOME it took 81 minutes on 8 cores (the CI run of commit 1059cbb) |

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

The CI run of commit 1059cbb took 81 minutes on 8 cores with 8 jobs (4848 s
for `make test`) and 615 CPU-minutes (user and system time of `.ci/run`).
Its runs, by bench:

| Bench | Seconds a run | Runs in CI | CPU-minutes |
|---|---|---|---|
| macro (13 row runs) | 1633 | 13 | 354 |
| column (5 corners, 400 mismatch samples, 15 for three faults) | 16.8, 32.8 for the faults | 420 | 121 |
| disturb (100 samples) | 29.5 | 100 | 49 |
| write (5 corners, 100 samples) | 20.6 | 105 | 36 |
| offset (100 samples here, 100 in the slice's configuration on one core) | 8.1, 19.0 | 200 | 45 |
| model (5 corners, 2 for the model's faults) | 190 | 7 | 22 |
| race (5 corners) | 109 | 5 | 9 |
| setup_hold (5 corners) | 97 | 5 | 8 |
| gap (5 corners, 5 for the phase-L fault) | 18.8 | 10 | 3 |
| flow (stock flow, once) | 142 | 1 | 2 |
| bist (once, and once for the logic fault) | 3.7 | 2 | 0.1 |
| total | | 868 | 650 |

The seconds a run are the mean wall time of each bench's runs in that CI
run, each on one thread, and their sum (650) is a little above the CPU
that `.ci/run` used (615) because a run shares its core now and then. The
rows took 4607 s, the faults 227 s, and the slice's configuration ran
beside them on one core (962 s). A second clean-clone run, of commit
0cac433 (documents only since 1059cbb), took 94 minutes and 720
CPU-minutes on the same machine with the same verdicts, because its runs
were 5 to 35% slower, so the run time varies that much from run to run
here.

This is over the project's budget of 450 CPU-minutes and 60 minutes on 8
cores, and far over the specification's aim of 30 minutes, so
`signoff/pending` lists it (ci_cpu_budget). The 13 whole-macro runs alone
take 354 CPU-minutes, 23 to 32 minutes each with 8 jobs, so they need two
rounds of the 8 cores. The three runs of the project rows address_pass
and test_mode_pass come after every locked row's runs in signoff's queue,
so they start only once the mismatch samples are done (52 minutes into the
rows). The cores also slow each
other: one column run takes 15.5 s of CPU alone and 19.7 s with 8 at once.
The ten locked macro runs, 286 CPU-minutes, are more than 8 cores give in
30 minutes and more than 2 cores give in 120 minutes, so those two stay out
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
