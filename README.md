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

doc/timing.rst describes the timing, and doc/sense_slice_layout.png shows
the drawn slice.

## Results

The figures below carry the slice's extraction wherever a bench holds the
slice. The macro's figures come from the clean-clone CI run of commit a9bb7e8
(`.ci/run`, 8 cores, started in the session that made this commit, and read
from its macro run folders as each finished; that run's own table is
`build/signoff/flest/spec/table.md`). The other figures are nominal
`signoff sim` runs of the same design, named in doc/timing.rst, and the
slice's offset is its `signoff run signoff/slice.toml` on commit ee7c709. A figure marked CI
is left to the CI run's table, because it had not finished when this page
was written.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typ | 0 bit errors | 0 | typ, patterns 0 and 1 |
| bit_errors | 0 bit errors | 0 | all five corners, patterns 0 and 1 (access 2.45 ns at disturb_hot, 4.27 ns at write_cold) |
| access_time | at most 6.0 ns, extracted | 5.56 ns | slow_cold, pattern 1 (slow_hot 4.75 ns, typ 2.75 ns) |
| offset_sigma | at most 10 mV, extracted | 2.81 mV | the slice's configuration (SIGNOFF PASS on commit ee7c709), typ, 1.5 V, 100 samples; this configuration's own: CI |
| column_reads | 0 failed reads | CI | slow_cold and slow_hot, 100 samples each; 0 at every corner nominal |
| column_reads_1v35 (stretch) | 0 failed reads | CI | slow_cold and slow_hot at 1.35 V, 100 samples each |
| split | at least 100 mV | 262 mV | slow_hot, nominal (typ 333 mV) |
| test_split_share | 40 to 60% | 48.8 to 54.8% | every corner and both crossings, nominal |
| read_energy | at most 3.0 pJ | 6.63 pJ, pending | typ, pattern 0 |
| address_pass | 0 bit errors | CI | typ, pattern 2 |
| test_mode_pass | 0 bit errors | CI | typ, patterns 0 and 1, tm 1 |
| old_row_peak | at most 10% of vdd | 0.03% | every corner, nominal, 20 ps before the latch's last moment |
| write_margin | at least 0 ps | 343 ps | disturb_hot, both modes, nominal |
| write_mismatch | at least 0 ps | CI | write_cold, 100 samples |
| disturb_mismatch | 0 flipped cells | CI | disturb_hot, 100 samples |
| gap_slack | at least 0 ps | 52 ps of a 306 ps gap | disturb_hot, nominal |
| slice drc, lvs | clean | clean | `signoff run signoff/slice.toml`, 11.2 by 64.6 um |

The rows that are not met, and the parts not built yet, are listed in
`signoff/pending`, which `make test` prints. The model, the March C-
controller, setup and hold, and the planted layout, model and logic faults
are not built yet.

## Read timing budget

Stage by stage from clk to q in a normal read, at the slow corners with the
drawn slice extracted. The simulated figures are the nominal column bench
(`signoff sim signoff/flest.toml column --corner C --samples 0`), whose clock
comes from a bench driver without the macro's clock buffers and input
latches. The macro's own clk-to-q is in the last line.

| Stage | Budget (ns) | slow_cold (ns) | slow_hot (ns) |
|---|---|---|---|
| clk to ck_n (nand2) | 0.25 | 0.21 | 0.26 |
| ck_n to ck_late_n (2 inverters) | 0.40 | 0.36 | 0.32 |
| ck_late_n to wl_en (wide nor2, 16 rows) | 0.35 | 0.33 | 0.23 |
| wl_en to wordline 50% (nand2, inverter) | 0.50 | 0.48 | 0.37 |
| window, wordline to phase S | 1.40 | 1.56 | 1.31 |
| gap, phase S to phase L | 0.50 | 0.73 | 0.66 |
| phase L to strobe (nor2, 2 inverters) | 0.35 | 0.58 | 0.47 |
| strobe to q (output latch) | 0.30 | 0.54 | 0.47 |
| total, column bench | 4.05 | 4.79 | 4.09 |
| macro clk to q, with clock buffers and latches, against 5.0 ns | 4.50 | 5.56 | 4.75 |

The window splits as the dummy wordline (0.01 ns behind the wordline at
slow_cold), s1 (0.15), s1 to s7 (0.56), the tap buffer (0.23), the selector
(0.15) and the phase-S gates (0.46). The slice's own stages, from the
phase-S gates to q, run 1.5 to 1.8 times slower on the extraction than on
the schematic, and put the macro at slow_cold over the 5.0 ns aim, though
under the specification's 6 ns.

## Read energy

The energy bench (`make energy`, benches/energy.sp) gives each block its own
supply and reads four words that toggle q, then writes one and idles one
cycle, at typical (1.8 V, 27 C). A read is the mean of the last three reads,
each from its clock rise to the next. The schematic column is the design
before the slice was drawn (normal tap s5); the extracted one is the design
as it stands.

| Block | Budget (pJ) | Schematic (pJ) | Slice extracted (pJ) |
|---|---|---|---|
| timing chain and phase drivers (with pre_n, wl_en and the tap lines) | 1.00 | 2.37 | 3.25 |
| bitline precharge | 0.40 | 0.84 | 0.86 |
| decoders, wordline drivers and the selected wordline | 0.45 | 0.69 | 0.73 |
| sense amplifiers and write drivers | 0.30 | 0.48 | 0.78 |
| output latches and q | 0.30 | 0.36 | 0.71 |
| dummy row | 0.25 | 0.26 | 0.26 |
| input latches and clock | 0.20 | 0.20 | 0.20 |
| array cells | 0.00 | 0.00 | 0.00 |
| total, against 3.0 pJ | 2.90 | 5.20 | 6.78 |

With the slice extracted, a write cycle takes 5.06 pJ and a clocked idle
cycle 0.12 pJ. The macro's own read_energy at typical is in the results
table. The row read_energy
stays in signoff/pending after three recorded attempts, each measured with
the energy bench at typical:

| Attempt | Change | Read energy (pJ) |
|---|---|---|
| first build (macro, CI run of commit 39b2739) | | 6.40 |
| 1 | taps off the dummy-wordline chain, dummy cells on vss, phase S and phase L off before precharge, wl_en in the row driver | 5.58 |
| 2 | unit inverters in the chain, lighter selectors and mux, no clock on the mux gate | 5.20 |
| 3 | wl_en straight from the end selector, ending the wordline two gates sooner (not kept: the share reached 60.9% at disturb_hot) | 5.15 |

## Crossings

Run once outside CI with `make crossings` (tools/crossings.py), which takes
each bench's deck from `signoff sim` at typ and swaps its process, supply and
temperature, R and C low. Nominal, slice extracted, on commit a9bb7e8, but
for the write and race benches and the macro, which ran on commit 84bb66d
with device bypass on.

| Bench | Figure | ff, 1.95 V, -40 C | ff, 1.5 V, 105 C |
|---|---|---|---|
| column | normal split, bitline (mV) | 477 to 553 | 231 to 277 |
| column | test share (%) | 49.0 to 49.4 | 49.1 to 50.5 |
| column | failed reads, normal and test | 0, 0 | 0, 0 |
| write | least write margin (ps) | 422 | 452 |
| gap | gap, needed, slack (ps) | 254, 133, 121 | 400, 303, 98 |
| race | old row's peak (% of vdd) | 0.0 | 0.0 |
| macro, pattern 0 | bit errors | 0 | 0 |
| macro, pattern 0 | access (ns) | 2.06 | 3.21 |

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

`make energy`, `make crossings` and `make picture` run the energy bench, the crossings and the layout's picture.
`.ci/run` installs what it uses and calls `make test`.

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice 45, xschem, Magic, GNU make and Python 3 with pytest, and the sky130A
kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the
verdict is SIGNOFF OPEN.

## Run time

Every simulation runs on one thread. A whole-macro run (one pattern, 128
cycles, 2.6 us) with the slice extracted took 1088 CPU-seconds at slow_cold
and 1105 at typ, side by side with other runs. Each macro run holds about
2.5 GB, so `make test` runs as many jobs as there are cores or 3 GB blocks of
free memory, whichever is fewer.

| Bench | CPU a run (s) | Runs in CI | CPU-minutes |
|---|---|---|---|
| macro (13 row runs, 1 for the decoder fault, 2 for the layout fault) | 1100 | 16 | 293 |
| column (5 corners, 400 mismatch samples, 5 for the tap fault) | 17 | 410 | 116 |
| write (5 corners, 100 samples) | 19 | 105 | 33 |
| disturb (100 samples) | 27 | 100 | 45 |
| offset (100 samples here, 100 in the slice's configuration) | 5.5 | 200 | 18 |
| gap (5 corners, 5 for the phase-L fault) | 10 | 10 | 2 |
| race (5 corners) | 52 | 5 | 4 |
| total | | 846 | 511 |

The CPU a run is one run of each bench at typ, timed while designing beside
other runs (the macro's at slow_cold and typ), the runs are those that the
rows, samples and faults ask for, and the total is their product. The
clean-clone CI run of commit a9bb7e8 took 21 to 24 minutes of wall time for
each of its first seven macro runs, side by side; its total is in its own
log, because it had not finished when this page was written.
CI is far over the 250 CPU-minutes that a 2-core machine can spend within
CI's 120 minutes: the 16 macro runs alone take about 290, and drawing the
slice made each macro run slower, because its extraction adds several
hundred capacitors. This is not met.

No simulator lever is kept. Each was run with and without at typ and
slow_cold, and each moved some row's figure by more than 1%:

| Run | Without levers | Bypass | Bypass and 1 ns step | Bypass, 1 ns step, trtol 14 |
|---|---|---|---|---|
| macro typ, access (ns) | 2.7373 | | 2.7370 | |
| macro typ, read energy (pJ) | 6.6250 | | 6.6243 | |
| macro typ, CPU (s) | 1105 | | 712 | |
| macro slow_cold, access (ns) | 5.5563 | 5.5394 | 5.6487 | |
| macro slow_cold, read energy (pJ) | 4.6144 | 4.6151 | 4.6091 | |
| macro slow_cold, CPU (s) | 1088 | 864 | 765 | |
| column typ, normal split (mV) | 433.8, 332.5 | 417.7, 357.2 | | |
| column typ, test share (%) | 49.3, 53.0 | 48.4, 52.5 | | |
| macro slow_cold on the schematic, access (ns) | 4.0557 | | 4.0397 | 3.9913 |

The 1 ns maximum step moved the macro's slow_cold access by 1.7%, and
device bypass moved the column's typical split by 4 to 7%, though it held
every other bench within 1% at both corners (write margins, gap slack,
disturb failures, the race's peak, and the column at slow_cold) and the
offset's nominal figure within 0.05 mV. The column's split at typ moves
that much with so small a change that its own numerical accuracy is in
doubt; this is not resolved.

## Documents

- `doc/timing.rst`: the read and write timing, with its figures per corner
- `doc/design_review.rst`: the review findings and the run that answers each
- `doc/failures.rst`: design failures met on the way, with cause and fix
