Design failures
===============

Each entry is a failure met while building FLEST, with its cause and the fix
that went in. Figures come from ``signoff sim`` runs while designing, on the
schematic unless an entry says that the slice was extracted.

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

Split shares set by the first build's wordline fall
---------------------------------------------------

In the first build phase S waited for the dummy wordline to fall through the
row decoder, 1.1 ns after its tap at slow_cold, so both windows carried that
delay. The share read 73 to 74% at slow_cold in the CI run of commit 39b2739
and the splits reached 0.6 to 1.0 V, where the cell current falls off. The
fix is the arrangement in doc/timing.rst: phase S two gates after a tap line
of the chain, and the wordline enable inside the row driver.

Isolation pair behind the mux
-----------------------------

The first rebuild put a PMOS pair, gated by phase S, between the mux and
the sense nodes. In series with the mux PMOS it made the sense node lag the
bitline: 286 mV against 454 mV of split at typ (column bench, nominal), and
its gates loaded phase S. The pair was taken out, and the mux itself now
turns off on the end tap through one wide nand2.

Mux opened half a nanosecond after the wordline
-----------------------------------------------

With the mux enable taken from ``wl_en`` through an inverter, the column
decoder's nor3 and an inv4, the mux opened 500 ps after the wordline at
slow_cold, so the test-mode sense split was 5 mV against 338 mV on the
bitline. The mux gate is now a nand2 of the static column decode and the
inverted end tap, so it opens when the chain resets in the low phase and is
open when the wordline rises.

Dummy wordline out of step with the real one
--------------------------------------------

Sixteen dummy cells with their channels all inverted loaded the dummy
wordline twice as much as a row (10 to 90% in 1.17 ns against 0.5 ns at
slow_cold), and with eight cells the dummy enable's unit nor2, driving one
gate, rose 216 ps before ``wl_en``, so the dummy wordline led the real one by
300 ps and the share fell to 33%. The dummy row now has eight cells, and
``dummy_en`` carries a quarter of ``wl_en``'s load on its quarter-size nor2.
The two wordlines now cross 50% within 45 ps of each other at every corner.

Tap nodes loaded by the selector
--------------------------------

With the end selector on raw chain nodes, the selected node also drove the
wide nor2 of ``wl_en`` and the mux gate through the transmission gate: s4
took 351 ps at slow_cold against 49 ps for s3, and the load followed the
mode. Each tap node now drives one inv4 whose output is the tap line, and
both selectors hang on the tap lines. Making one tap buffer weaker than the
other (inv4 against inv8) moved the share by 10 to 25 points, so both are
alike.

Phase S and precharge in a race
-------------------------------

When phase S moved to a nand2 with ``ck``, it dropped three gates after
``ck_n``, as the precharge signal did. Precharge now turns on six gates after
``ck`` falls, through four inverters and a wide nor2, and turns off two gates
after it rises.

Wiring of the first drawn slice
-------------------------------

The first cut of the slice stacked 15 rows of one device type under metal4
trunks that ran its whole height (11.2 by 90 um). Its extraction put 36 fF of
wire on each sense node against the schematic's 3 fF estimate, 18 to 21 fF on
phase S and phase L and 10 to 13 fF on the tap and gap nets; with it the
test share read 68% at typ and the sense node lagged the bitline by 240 mV.
The slice was redrawn with rows in facing pairs around shared channels and
the mux, write driver, amplifier and latch next to each other (11.2 by
64.6 um): 22.6 fF on each sense node and 5.3 fF or less on the timing nets.
The extra sense-node load still raised the share by 6 to 8 points, so the
normal tap moved from s5 to s7.

Step control that did not control
---------------------------------

Every run up to commit 86f4d23 used ngspice's default step control, whose
charge tolerance (1e-14 C) is larger than the charge on most nodes of this
design. The truncation-error test therefore never limited the step, which
grew to the deck's maximum (100 or 200 ps) straight through switching
edges, and the figures moved with that maximum: the column's typical split
read 410 mV with a 100 ps maximum and 389 mV with 1 ns, and the slow_cold
window 1874 and 1941 ps. Against a reference run (chgtol 1e-18, reltol 1e-4,
trtol 1, 20 ps maximum step, 15 times the CPU) the default settings read the
typical split 15% high, the slow_cold split 9% high, the window 4 to 7% long
and the typical write margin 20% long, and the macro's typical access 5.5%
long (2.737 ns against 2.594 ns with trtol 1). With ``trtol=1`` every step
is limited by the truncation error again: the column's figures lie within
1% of the reference at typ and slow_cold, and the write margin, disturb
peak and gap slack within 1.5% at typ, where the offset (-2.70 against
-2.75 mV) and the race's peak (a fraction of a millivolt) differ by 2 and
4%. The column's figures no longer depend on the maximum step, which is now
1 ns where a bench idles between cycles. The macro costs 1.7 times the iterations.
The previous runs' figures in these documents are replaced where a run of
the new settings made them, and are marked where not.

Column bench cells left at their metastable point
-------------------------------------------------

The column bench set the starting state of columns 0 and 1 only. The other
two columns behind the mux and the rest of the accessed row started where
the operating point left each symmetric cell, at about 0.64 V on both
nodes, and each settled to 0 or 1 on numerical noise. Which way they fell
changed with any setting of the simulator and moved the split of the
column being read by up to 7% through the off mux, which looked like
numerical inaccuracy and made device bypass seem to move the column's
split by 4 to 7%. Columns 2 and 3 now hold the inverse of columns 0 and 1,
so that a neighbour's discharged bitline sits behind the off mux on the far
side of each read, and the rest of the row alternates, as in the write and
disturb benches. With every cell set, bypass moves no column figure by more
than 0.4%.

Model access short of the transistors
-------------------------------------

The first cut of the model took the clock-to-wordline delay, the window, the
gap and the output delay from the column bench alone, and at typical read
2.33 ns against the whole macro's 2.59 ns, 10.1% short (model bench at typ,
while designing). Three stages differ between the column bench and the
macro. The macro's chain starts from the input latches' clock buffers (two
inv4 loaded by 13 latches); its dummy wordline, which starts the chain,
rises about 30 ps after the real wordline; and its q carries 10 fF of wire
that the column bench's q did not, which made the output latch's rising q
110 ps slower. The model now starts phase S from the dummy wordline, taken
from the setup_hold deck (which holds the clock buffers and latches), adds
the chain from the dummy wordline to phase S from the column bench, whose q
now carries the macro's load, and gives rising and falling q their own
output delays. It then agreed within 1.7% at typ and 2.1% at slow_cold.

The model bench first ran every deck at 1.8 V whatever the corner, because
each deck's own default ``.param vdd=1.8`` came after the corner's header,
and the last ``.param`` wins. It showed as a slow_cold access of 3.14 ns
against the macro's 5.18 ns. The bench now sets the corner's supply after
the deck's own parameters.

Macro target that did not draw the slice
----------------------------------------

On a clean clone ``make`` stopped after 7 s with "schematic of sense_slice:
there is no file build/layout/sense_slice.spice". The macro target depended
on the netlists alone, while signoff/flest.toml simulates the drawn slice
from its layout and compares it with the netlist that ``make layout``
writes. The macro, energy and crossings targets now depend on the layout
too. tests/test_make_targets.py runs ``make -n`` for each target that the
README lists, in a copy of the tracked files, and fails when a file that the
target simulates has no step that builds it. It fails on the old Makefile.

Output latch set by names of one view
-------------------------------------

The macro, model and energy decks set the output latch's state with .ic on
``xout_qi``, the name that the extraction gives the latch's inner node. The
schematic names it ``xout.qi``, so ``signoff sim ... macro --schematic``
failed, and the two views could not be compared on the macro. The decks now
hold the slice's own nets ``strobe``, ``dl`` and ``dlb`` in the operating
point, which fires the latch's normal write of q, and both views name those
nets alike. At typ, pattern 0, the extracted macro read 2.5933 ns and
6.5613 pJ against 2.5937 ns and 6.5613 pJ before, and the schematic 1.9418 ns
and 4.8942 pJ, both with 0 bit errors (``signoff sim`` at typ on commit
e4016a0's decks).

A planted slip that never reached a simulation
----------------------------------------------

The phase_l_on_phase_s fault edited the slice's schematic alone. Since the
slice was drawn, every bench simulates its extraction, so the slip changed
nothing and stood as a listed miss. The patch now makes the same change in
spice/sense_slice.sp and in the device list of layout/sense_slice.tcl, so
LVS still matches (99 devices, 35 ports) and the extraction carries it. The
gap row then reads a slack of -117 to -312 ps at the five corners.

Column samples that stopped early
---------------------------------

The first trial of the short 1.35 V column samples kept the test-mode
measures after the shorter transient. Each of them failed, ngspice printed
an error for every ``$&ts3`` that a later measure used, and signoff voided
the run, because any ngspice error voids it. The test-mode measures now sit
inside the branch that runs the whole transient. In the trial before that,
``let short_run = sampled > 0.5`` never made its vector, because ngspice's
control language reads ``<`` and ``>`` in a ``let`` as redirection, so every
sample still ran its whole transient. The deck uses ``gt`` and ``lt``.

CI close to its limit
---------------------

The CI run of commit d5b1281 took 714 CPU-minutes and 115 minutes on 8
cores, five minutes short of CI's limit of 120 minutes. The whole-macro
runs were about half of it, and the faults ran one core each after the
rows, with the model fault rerunning the model bench at five corners in a
row (about 15 minutes). The macro deck now runs at ``trtol=2``, the column,
write and disturb decks with KLU and bypass, the 1.35 V column samples stop
after their normal reads, the inputs of the macro decks change as the clock
falls, jobs are counted at 2.2 GB, the slice's configuration runs beside the
macro's, and the two faults of the model aim at rows of one corner. The
figures that each lever moves are in doc/run_time.rst.

Offset bench firing at the clock
--------------------------------

The offset bench drove the slice's normal tap line from a source that
started high and fell at 1.8 ns, while a tap line rises when its tap fires.
Phase S therefore fired 0.48 ns into the read, while the input sources were
still driving the bitlines, and the search read the sense split at that
moment. The old slice gave 1.56 mV of sigma on the schematic at typ, 1.5 V
(24 samples). With its tap rising at 1.8 ns, as in a read, the same slice
gave 3.59 mV, so the 2.81 mV that the CI runs of the old slice recorded on
its extraction was low by about half. The bench now feeds a rising tap to
the timing chain's phase generator, and the new slice reads 4.30 mV on its
extraction (``signoff run signoff/slice.toml`` on the tree of commit
9bbc2d9).

Head node kicked above vdd
--------------------------

With the head switch MP6 on while the clock is low and off from the clock
rise to phase L, its turn-off lifted the amplifier's head node 200 to
270 mV above vdd on the schematic (column bench, five corners), because the
head carries only a few fF. A PMOS of 1.8 um with source and drain on the
head and its gate on phase L, which falls as MP6's gate rises, took the
peak to 26 to 39 mV on the schematic. On the extraction a 2.2 um dummy
leaves 33 to 59 mV (over 50 mV at slow_cold alone), and the rest comes with
the sense nodes, which the precharge's release and the isolation pair's
gate lift about 60 mV above vdd. A 2.6 um dummy leaves 23 to 44 mV at the
five corners and 23 and 19 mV at the crossings (column bench, nominal,
slice extracted, commit b0fa22e), which closes the plan's 50 mV.

Wordline enable by group
------------------------

Gating wl_en to the four rows of the selected predecode group put a nand2
and a nor2 on the wordline's path in place of one wide nor2. The real
wordline then rose 157 to 329 ps after the dummy one, the test share fell
to 17 to 33% at the five corners, and the wordline fell 460 to 1030 ps after
phase S (column bench, schematic). A wide nor2 for each group would have
put back most of wl_en's 70 fF on its input, for about 0.1 pJ of saving, so
the gating was taken out. A later attempt built it (Group gates on the
wordline enable, below).

Quarter dummy row out of step
-----------------------------

The first quarter dummy row (two cells on a driver of 0.42 um nand2 and
0.63 um inverter) rose 30 to 96 ps after the real wordline and raised the
share to 55%; a 0.84 um nand2 and a 1.26 um inverter made it 66 to 126 ps
early and the share fell to 37% (column bench, schematic). A 0.84 um pull-down in the nand2 with the
0.63 um inverter keeps it within -19 to +35 ps of the real wordline at the
five corners on the extraction.

Share raised by the isolation buffer
------------------------------------

The isolation pair first hung on the buffer of phase S, then on a unit
inverter of its own, which turned it off 74 to 137 ps after phase S on the
extraction, past a tenth of the test window. On an inv4 it turns off 10 to
21 ps after phase S, but its gate widened the phase-S trunk, the fixed
delay after the tap grew, and the share rose to 56.7 to 58.6% with the
normal tap at s5. The normal tap moved to s7, which gives 47.0 to 50.6%.

Sense nodes collapsing before regeneration
------------------------------------------

Once the isolation pair cuts the sense nodes off the data lines at phase S,
the two nodes carry about 20 fF each, and the tail pulls both from 1.95 V
to about 0.75 V within 150 ps at disturb_hot before their difference grows.
At dV0 the amplifier then needs 400 ps to reach VDSAT of MN1 at
disturb_hot, against 334 ps when dV0 was 34 mV. A tail of 1 um changed the
need by a few ps. The gap chain grew from four to eight inverters, which
gave 486 ps at disturb_hot and a slack of 84 ps on benches whose phase
trunks were still too light (see benches lighter than the macro below),
and cost 0.26 ns of the column
bench's clk to q at slow_cold.

Gap bench missing its dV0
-------------------------

The gap bench corrected its sources by the split that a trial read put on
the sense nodes, taking the error as an additive kick. Through the mux and
the isolation pair the sense nodes reach only about 62% of the source split
by phase S, so the bench ran at 18 mV where dV0 was 23 mV, and read a need
of 577 ps at disturb_hot. The sources are now scaled by the ratio of two
trial reads in turn, and the bench reads 22.5 mV at every corner.

Benches lighter than the macro on the phase trunks
--------------------------------------------------

The column, gap and offset benches carried the other three slices as bare
inverters on the phase trunks, without the drawn slices' wire and the head
dummies on phase L. The unit nand2s that drive the phase-L and strobe
trunks were therefore faster in the benches than in the macro, by about
0.5 ns at slow_cold, and the model, whose gap and output delay come from
those benches, read 10.9 to 12.0% faster than the transistors at the five
corners. model_access failed in the CI run of commit 9bbc2d9, and with it
the fault model_gap_dropped, whose row already failed. The benches' trunks
now carry three quarters of what the energy bench measures on them in the
macro, and the model agrees within 3.5 to 4.9% (``signoff sim`` of the model
bench at the five corners on commit e6f8926). The same run found that a
model read that the model leaves unknown made the model bench exit with an
error, which voided its split, so the fault pass_gate_long was not caught
in that CI run. The bench now prints its split and margins and leaves the
access figures out; with the fault the model's split at slow_hot is 80.5 mV
against 158 mV.

Gap bench's replica shorter than the pair
-----------------------------------------

The gap bench reads VDSAT and gm from a replica NMOS biased at the sense
nodes' levels. The change that lightened the read path trialled a shorter
pair, kept the pair at 2/0.5 um, but left the replica at 0.25 um, so the
bench judged a faster pair than the slice's.
With the replica at the pair's 2/0.5 um, gap_slack at disturb_hot is
180 ps of a 640 ps gap, against 223 ps before (``signoff sim`` of the gap
bench at the five locked corners), still above the tenth of the gap that
the row asks.

Test tap on a wide nand2
------------------------

Quieting the test tap line in normal reads put a gate with tm on it in
place of its inv4. The first try was nand2_wide, whose inputs load s1 with
more gate than the inv4 did, so the test tap came later and the test split
reached 55 to 60% of the normal one at the five corners (``signoff sim`` of
the column bench with no mismatch), against the plan's aim of 45 to 55%.
The tap's own nand2 keeps the inv4's pull-up on s1 and a narrow one on tm,
which only holds the line high outside test mode; the share is then 48.3
to 53.7% on the same run.

Group gates on the wordline enable
----------------------------------

Gating wl_en by predecode group puts a nand2 of the late clock and the
group select before each group's nor2. With plain nor2s (0.42 um
pull-downs) the wordline fell 304 ps after phase S at typ, and the dummy
wordline, still loaded as a quarter of the old wl_en, rose 63 to 128 ps
ahead of the real one (``signoff sim`` of the column bench with no
mismatch, five corners). The group's nor2 now has a 1.26 um pull-down on
the end tap and a 2.52 um pull-up on the late clock, and the dummy's enable
carries a group's 23 fF through the same gate, so the dummy leads by -11
to 21 ps. Wider devices on the end tap, or a buffer after the end
selector, made the wordline end later at slow_cold (280 to 322 ps against
273 ps), because the selector's pass gate then drives more gate or one
more stage.

Input pair at 0.35 um
---------------------

Shortening the pair's four fingers from 2/0.5 to 2/0.35, as the offset
budget allows, broke the slice's drawing: the channel above the pair had
stubs that crossed in a loop, and ``make layout`` still exited 0 with the
old GDS in place, because Magic exits 0 on an error in its script. The
layout rule now deletes the GDS first and fails when Magic writes none.
Of 216 orders of the row above the pair and spaces in the pair's row, 78
routed clean through DRC and LVS, but every one carried 10.1 to 13.5 fF of
drawn wire on a sense node, against 9.4 and 9.8 fF at 0.5 um and the
plan's 10 fF, and the first of them coupled dlb to the isolation gate three
times as strongly as dl, which split the two data's sense splits by 39 mV
at typ (``signoff sim`` of the column bench at typ on each). The pair stays
at 2/0.5.

Late write held the wordline
----------------------------

The CI run of commit 681a377 missed setup_wen: 292 ps at slow_cold and
265 ps at slow_hot against 250 ps. A run of the bench's deck at slow_cold
with wen 250 ps ahead of the clock failed only its check that row 7 is up
over the nominal write's pulse. In a read the chain past the normal tap
rested with s8 high (a nand2 with write low), and in a write with s8 low,
so a write latched late held the write tap line, and with it the wordline
end, high until six stages had rippled. s8 is now a nor2 of s7 and
write_n, so a read rests as a write does. setup_wen is then 91 ps at
slow_cold and 66 ps at slow_hot (``signoff sim`` of the setup_hold bench
at both corners), and the nominal write margin moves by under 6 ps.

Near groups' wordlines opened early
-----------------------------------

The wordline enables of the four predecode groups carried the wire of their
own distance from the timing chain, 2.5, 5, 7.5 and 10 fF, while phase S is
timed from one dummy enable loaded as the farthest group. The near groups'
wordlines therefore rose earlier against phase S, and the shorter test
window gained the larger share. The column bench hangs its one row on
``wl_en3``, so every share figure came from the far group. The share bench
(benches/share.sp) reads the same data in row 1 of group 0 and row 15 of
group 3. Run on the circuit of commit 062ece4 (``signoff sim`` with the
deck of commit 674a227), it gave word 6 a share of 60.7% at slow_hot, 60.9%
at typ and 62.4% at disturb_hot, against 56.2, 55.2 and 56.2% for word 62.
Every enable now carries the far group's 10 fF, folded where its group lies
nearer. In the CI run of commit 674a227 row 1 reads within 0.7 points of
row 15 at the five corners (51.4 to 56.2% over both), and read_energy is
4.48 pJ against 4.49 pJ before. The extra wire switches at most 7.5 fF a
read, about 24 fJ at typ.

A one-off run of words 0 to 7 (rows 0 and 1, each column in both data, with
device bypass, not kept as a bench) gave shares of 49.1 to 56.4% at typ,
slow_hot and disturb_hot after the change, and 55.7 to 62.4% before. The
share moves by about 3 points with the column and the data of the row's
other words. That spread was not traced further.

Open: read energy
-----------------

The macro reads 4.49 pJ an access at typical with the slice extracted
(pattern 0, ``signoff sim`` on commit b0fa22e), against 3.0 pJ, 4.62 pJ
before wl_en was gated by group and 6.43 pJ before the read path was
lightened. The energy bench gives 4.67 pJ, and its table by net
(doc/energy.rst) puts the rest in the phase trunks and the slices' phase
buffers (1.12 pJ against 0.35), pre_n with the drawn slice's wire
(102 fF), and the bitlines (0.63 pJ against 0.30), which keep falling for
34 to 83 ps after phase S.
