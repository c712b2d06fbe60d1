# FLEST

FLEST is a 256-bit six-transistor SRAM macro for a SKY130 microcontroller:
16 rows by 16 columns, read and written as 64 words of 4 bits through 4:1
column muxes, at 50 MHz from 1.5 to 1.95 V and -40 to 105 C. Each bit has a
full-complementary sense latch that fires in two phases from an inverter
timing chain. A test-mode pin (tm) moves the wordline end and phase S to an
early tap of that chain, so a tester reads every word with about half the
normal bitline split, and a part that passes in test mode keeps that margin
in normal mode.

Every device is nfet_01v8 or pfet_01v8 of sky130A. The leaf cells are xschem
schematics in `cells/`, the levels above are SPICE in `spice/`, and the
benches are plain ngspice decks in `benches/`.

```
 clk ─► input latches ─► row predecode (NAND2) ─► row decode (NOR3) ─► WL drivers ─► 16 wordlines
  │     cen wen a d tm                                   └─► dummy NOR3 + driver ─► dummy wordline
  │                                                                     │              │
  └──► timing chain ◄──────────── starts from the dummy wordline ───────┘              ▼
          │  pre_n, wl_en, mux_en, write tap, wordline end and phase S              16 x 16 array
          │  (tm selects the early tap)                                             16 bitline pairs
          ▼
       phase S, phase L, read strobe ──► 4 sense slices, one a bit: 4 x (precharge, TG mux),
                                         write driver, sense latch, output latch ──► q[3:0]
```

## Results

All figures are on the schematic, because no block is drawn yet. They come
from the whole `signoff run` of the clean-clone CI run of commit 39b2739 on
2026-12-25 (8 cores): its table `build/signoff/flest/spec/table.md`, and for
the typical access times its macro logs. signoff runs the mismatch rows with
no corners of their own, such as offset_sigma, at typical.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typ | 0 bit errors | 0 | typ, patterns 0 and 1 |
| bit_errors | 0 bit errors | 0 | all five corners, patterns 0 and 1 |
| access_time | at most 6.0 ns | 6.06 ns, pending | slow_cold, pattern 1 (slow_hot 5.33 ns, typ 3.19 ns) |
| offset_sigma | at most 10 mV | 4.02 mV | typ, 1.5 V, 100 samples |
| column_reads | 0 failed reads | 0 | slow_cold and slow_hot, 100 samples each |
| column_reads_1v35 (stretch) | 0 failed reads | 0 | slow_cold and slow_hot at 1.35 V, 100 samples each |
| split | at least 100 mV | 627 mV | slow_hot (typ 824 mV) |
| test_split_share | 40 to 60% | 50.7 to 74.1%, pending | 74.1% at slow_cold, the other corners 50.7 to 55.6% |
| read_energy | at most 3.0 pJ | 6.40 pJ, pending | typ, pattern 0 |
| address_pass | 0 bit errors | 0 | typ, pattern 2 |
| test_mode_pass | 0 bit errors | 0 | typ, patterns 0 and 1, tm 1 (access 2.74 ns) |
| write_margin | at least 0 ps | 398 ps | disturb_hot, both modes (slow_cold 1419 ps) |
| write_mismatch | at least 0 ps | 1014 ps | write_cold, least of 100 samples |
| disturb_mismatch | 0 flipped cells | 0 | disturb_hot, 100 samples |
| gap_slack | at least 0 ps | 28 ps | disturb_hot (slow_cold 279 ps) |

The rows that are not met, and the parts not built yet, are listed in
`signoff/pending`, which `make test` prints. The model, the March C-
controller and the slice layout are not built yet.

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
| `make` | netlists the cells and runs the whole macro at typical (both patterns, the address pass and test mode), printing bit_errors, access_ns, read_energy_pj and quiet_reads |
| `make test` | builds everything from source, runs the unit tests, runs `signoff run` whole on `signoff/flest.toml` and prints `signoff/pending` |

`.ci/run` installs what it uses and calls `make test`.

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice 45, xschem, GNU make and Python 3 with pytest, and the sky130A kit
under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the
verdict is SIGNOFF OPEN.

## Run time

A whole-macro run (one pattern, 128 cycles, 2.6 us) takes about 15.5 minutes
on one thread. The typical run of pattern 0 took 930 s of CPU and 936 s of
wall time while designing, and 1046 s of wall time in the clean-clone CI run
of commit 39b2739 beside seven others. About 165 s of each run is ngspice
expanding the kit's device subcircuits before the analysis starts. Each macro
run holds about 2.5 GB, so `make test` runs as many jobs as there are cores or
3 GB blocks of free memory, whichever is fewer.

The whole CI run (`.ci/run` on a clean clone of commit 39b2739) took 4532 s
(76 minutes) of `make test` on 8 cores, of which 4458 s were the spec benches
and 64 s the planted faults; the clean-clone run of commit bcf0cbf, with one
fault fewer, took 3802 s. The bcf0cbf run spent about 450 CPU-minutes, 200 of
them in the 13 macro runs, so a 2-core machine needs about four hours. That is
over the 30 minutes that CI aims at, and over the plan's 80 minutes for 2 cores.

## Documents

- `doc/design_review.rst`: the review findings and the run that answers each
- `doc/failures.rst`: design failures met on the way, with cause and fix
