Design failures
===============

Each entry is a failure met while building FLEST, with its cause and the fix
that went in. All figures are on the schematic. Those of the open entries
come from the clean-clone CI run of commit 53479eb; the others come from
``signoff sim`` runs while designing, as each entry says.

Bitlines fully discharged before phase S
----------------------------------------

The first cell had a 0.42/0.15 pass gate. In the column bench at typical it
pulled a bitline down at about 3.5 mV/ps, and the window from the wordline
rise to phase S, set mostly by the decode delay of 500 to 650 ps, discharged
the bitline almost to ground. The normal split was 1.3 V and the test-mode
share 93%, far above its limit of 60%, because both taps came after the
bitline had stopped moving.

The fix slows the cell and shortens the path that decides the window. The
pass gate is now 0.42/1.2 and the pull-up 0.42/1.5, which keeps the cell
ratios for read and write. The tm selector is a transmission-gate mux, the
wordline enable goes through NAND3, a four-unit and an eight-unit inverter,
and the wordline driver is larger. The taps are s13 (normal), s1 (test) and
s13 (write). The column bench at typical then gave a split of 824 to 858 mV
and a share of 50.7 to 52.9%.

Sense node droop on the high side
---------------------------------

While the low sense node swings to ground, the high one falls by about
0.4 V, through the gate capacitance of the 2/0.5 input pair. The droop
grows with the split on the data lines, so a smaller split reduces it. The
gap bench measures the droop at phase L and adds the PMOS term of the gap
formula once 0.9 times the droop passes VDSAT.

Measure names that shadow nodes
-------------------------------

An ngspice measure named like a node (``bl1`` beside ``v(bl1)``) made later
expressions read the wrong vector and gave a wrong split. Measures in the
benches now carry names that no node uses, and comparisons in ``let`` use
``gt`` and ``lt``.

Macro run too slow to finish
----------------------------

The first typical macro run had not finished after 40 CPU-minutes. The deck
set a truncation tolerance of 1, seven times tighter than ngspice's default,
and used the default sparse solver. With the default tolerance and KLU a
200 ns slice of the run took 31 s of analysis, and the whole 2.6 us run
finished in 15.5 CPU-minutes (typical, pattern 0). About 165 s of that is
ngspice expanding the 2,400 kit device subcircuits before the analysis
starts, which grows faster than the device count (7 s for the column
bench's 700 devices) and cannot be cut from the deck.

Open: test-mode share at slow_cold
----------------------------------

At slow_cold the nominal test-mode share is 73 to 74% on the bitlines,
against 40 to 60%. Both windows are long there (2.11 ns normal, 1.22 ns test),
so the normal split reaches 870 mV, near the ceiling that the falling cell
current sets, while the test split is still growing. The sense node also
lags the bitline in test mode (449 mV against 636 mV), because the mux
select rises late through the column decoder at 1.5 V and -40 C. The row is
pending until the windows are tuned over corners.

Open: access time at slow_cold
------------------------------

The macro's read access is 6.06 ns at slow_cold in pattern 1, against
6.0 ns, and 6.01 ns in pattern 0; slow_hot reads 5.33 ns and typical
3.19 ns. The normal window of thirteen chain stages lasts 2.11 ns at
slow_cold (column bench), far longer than the split needs, so phase S and
the output come late. The row is pending until the windows are tuned over
corners and the slice is extracted.

Open: read energy
-----------------

The typical macro run reads 6.40 pJ an access against 3.0 pJ. Integrated
over the timed reads of that run (typical, pattern 0), its supply current
gives 3.85 pJ while clk is high and 2.55 pJ while it is low, and
the mean current in the last 2 ns of each read is below 0.4 uA, so nothing
idles on. The bitline splits of about 0.8 V, several times what the latch
needs, are the first suspect, and the breakdown by block is not measured
yet.
