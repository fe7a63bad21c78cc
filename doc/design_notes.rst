Design notes
============

Failures met while the read path was designed, each with its cause and the fix taken. Runs are named by bench
and corner, as ``signoff sim signoff/wilrom.toml BENCH --corner tt`` runs them.

Swing controller slow to wake
-----------------------------

The first cut parked VBP at vss in sleep. At wake the 64 STSCL loads were in strong inversion and held about
3 pF of gate capacitance, so the amplifier with 225 nA of boost current moved VBP by only 0.06 V/us and the
first words were read with VBP still near 0.3 V (column bench at tt). VBP now parks at vdda, where the loads are
off and their gates are small, and BOOST adds current to the amplifier tail. VBP settles within 1.3 us of EN at tt (before the boost pair of a later note).

Swing reference pulled by the boost device
------------------------------------------

The first boost tail was a w=40 l=4 nfet on VBN behind a switch. Its 160 um2 gate coupled the switch's edges
into VBN, which recovers with a time constant of about 2.4 us, so every mirror moved. ISW moved with them and
the swing reference sat near 290 mV during BOOST and near 180 mV after it, and the replica swing at the first
sense edge was 158 mV (wake bench at tt). At fs_cold, word 2 of the checkerboard lost all eight of its ones.
The boost tail is now a stack of nfets whose gates are BOOST itself, about 2 uA, with no connection to VBN.
A stack of two l=20 devices made the operating point fail at ss (every ss_cold bench stopped with 'Transient op
failed'), so the stack is three l=8 devices. The swing at the first sense edge is then 205 to 210 mV at tt and fs_cold (swing controller with its
loads, wake transient).

No headroom for the amplifier at 1.62 V
---------------------------------------

The amplifier's inputs sit at vdda - 0.2 V. With pfet_01v8 diodes of about 0.87 V on an nfet pair whose gate
to source voltage is about 0.5 V, the pair's drains fall below its sources at 1.62 V. The mirrors are
pfet_01v8_lvt, whose diode drop at 12.5 nA is 0.36 V.

Precharge started at the sense edge
-----------------------------------

The starved pull-down of the precharge gate first sat below the clock switch. Its drain node, held at vss
through the low phase, shared charge with the gate node at the edge and pulled it from 1.8 V to 0.78 V within
5 ns, so the precharge began while the master latch was still deciding (column bench at tt). Moving the
starving device to the top of the stack cured that but led to the next failure.

Bias line modulated by the precharge
------------------------------------

With the starving nfet of every column's precharge gate on VBN, its drain swung by 2 V each half cycle and its
overlap capacitance pumped VBN by 38 mV peak to peak (whole-circuit read at tt). The tails then carried about a
third of their current in the hold phase, the master latch held only 115 mV, and word 12 of the checkerboard
was read as a copy of word 11. The precharge delay now comes from a ramp node charged by a pfet on a bias line
of its own (VBD, a pfet diode in ``bias``), which then turns on a plain pull-down of the precharge gate. The
ripple on VBN fell to 1.6 mV and the checkerboard read clean.

Precharge bias too slow to wake
-------------------------------

The first VBD had one pfet diode carrying 25 nA and two w=1 l=4 ramp pfets in every column, 1.1 pF of gate on
one node. After EN it took tens of microseconds to come down from vdda, so the bitlines stayed at vss until the
second read cycle and word 0 came out as a copy of word 1 (whole-circuit reads and wake at tt). VBD now has four
w=0.42 l=1 diodes carrying 100 nA and the ramps use the same small device, so the node carries about 130 fF and
settles within 1.5 us. Precharge starts about 35 ns after the edge at tt (column bench).

Stale words from a slow slave latch
-----------------------------------

In the first whole-circuit read at tt, word 15 came out as a copy of word 14 (16 bits wrong). The slave latch,
with 2 um2 pairs, reached only 80 mV of its swing by the falling edge, where the converter makes its decision,
and the converter kept its previous value. The slave pairs are now 0.5 um2 and the master's latch pair 1 um2.
The slave now crosses within 200 ns of the rising edge and reaches 170 mV by the falling edge.

Wordline level too slow and too high
------------------------------------

The planned wl_level, a 200 nA follower over ten replica cells, let a fresh row settle only after 800 to
1000 ns, and the cell current came out 15 to 22% high (wl_level block benches at all five corners). Each row's
reference stacks draw about 300 nA for 300 ns after selection, because their floating middle nodes are kicked
to 1.1 to 1.4 V and discharge at one cell current. The replica cells also saw a lower drain voltage than the
array cells. The output followers now push their drain current through a pfet mirror onto the rail (a class-AB
boost), three small followers share the load, and nfet_01v8_lvt cascodes hold the replica and the output
followers at the same drain voltage. Seven replica cells on five units of current give back the drain-voltage
error. A fresh row settles within 1% in at most 270 ns at every corner, and the cell current is within 9% of
0.4 times the master current. Large w=2 followers had overshot by 13 mV, so they are w=0.42 l=1.

Wordline boost loop short of phase margin
-----------------------------------------

The push mirror of ``wl_level`` first copied ten times the followers' excess current onto the rail. The loop
through the followers, the sense diode and the push has two poles that move with the operating point: the
sense node, whose conductance follows the excess current, and the rail, which carries the selected row. While
a fresh row charges, the excess current falls from tens of microamps to a few nanoamps and the two poles pass
each other, so at some point of every row change the phase margin is set by the DC loop gain alone, about
20 dB with ten copies. The wordline_loop bench at tt gave 42 deg with a row selected and loaded by 15 to 150 nA,
and in a transient of the same circuit at tt the rail overshot its level by 16 mV before it sagged by 11 mV.
Four copies gave 57 to 64 deg at the five corners with the small followers of the time. The large followers of
the note on mismatch below add gate and drain capacitance at both poles, and four copies then left 43 deg at tt
and three copies 44.7 deg at ff_hot, so the push now has two copies. A state whose loop gain stays under 0 dB at
every frequency (the margin row at full load at ss_cold, peaking at -5.5 dB) has no crossover, and the bench
prints its peak gain there in place of a phase margin.

Swing loop unstable with BOOST high
-----------------------------------

The swing_loop bench tied the BOOST port of ``swing_ctrl`` to vss, and its own BOOST source drove a node that
nothing else used, so only the unboosted loop was measured (82 deg at tt). The 2 uA boost current went into the
tail of the amplifier's input pair and raised its gm about 25 times, so with BOOST high the crossover moved to
1.9 MHz, past the replica's pole, and the phase margin was 12.5 deg at tt and 8.9 deg at ff_hot. A replica scaled
up with the boost left on the main pair made it worse (9 deg at tt). The boost current now feeds a pair of its
own (w=0.42 l=10, in strong inversion), which adds about 8 times the normal gm for 80 times the current, and the
replica is eight gates in parallel. The bench drives BOOST through 1 kohm and prints the phase margin with BOOST
low and high: 57.3 to 64.2 deg boosted and 84 to 85 deg unboosted at the five corners (swing_loop, commit
3074e59). VBP settles within 2% 1.1 to 2.5 us after EN (a transient of the controller with its loads), and the
replica swing at the first sense edge is 206 mV at tt and 235 mV at ss_cold (wake bench, commit 3074e59).

Wordline level mismatch
-----------------------

VWL is the replica cells' voltage plus the replica follower's VGS less the drive followers' VGS, so the
followers' threshold mismatch moves every cell and reference current on the die together. With w=0.42 l=1
followers, sigma(VWL) was 10.9 mV (wordline_level bench, 30 fixed-seed samples at tt). Large followers alone gave
3.0 to 3.25 mV, because the ratio of the feed and bias units sets the drive current and added about 1.7 mV, so
the followers are w=3 l=7.5 and the IREP units w=2 l=8. Their drain capacitance on the sense node then kept a
fresh row from settling until 613 ns at tt, which a pfet_01v8_lvt cascode between the bias units and the sense
node brought back to 158 ns. IREP left floating high in sleep came down at 200 nA on wake, and VWL settled only
7.6 us after EN at ss_cold, so IREP is now parked at vss in sleep (3.8 us). sigma(VWL) is 2.495 mV against the
2.5 mV of the row wordline_level_sigma (commit 3074e59). About 1.5 mV of what is left comes from the bias block's
nfet mirror (master diode against the IREP sink), which a larger mirror in ``bias`` would reduce.

Sleep leakage of the wordline boost
-----------------------------------

The boost pfets first had l=0.15 and leaked 2 nA each at ff_hot, 31 nA in all. They are l=0.35. After EN fell
the boost node, clamped to vdda, also leaked back through the current-source pfets into the shared supply
switch of the mirror, so the follower load has a sleep switch of its own. wl_level and 17 drivers then draw
0.18 nA at ff_hot in sleep.

Converter decisions lost to the time step
-----------------------------------------

The offset bench first read its trip point at the converter output with ngspice's default step limit (10 ns).
The clocked latch of ``stscl_to_cmos`` regenerates in well under a nanosecond, and at that step the solver
settled it on either side regardless of a 180 mV input, so the output toggled from cycle to cycle while the
STSCL latch held a steady decision (offset bench at tt, nominal). With a 1 ns limit the same bench gave a clean
trip at 3.0 mV. Every bench that runs the converter now limits the step to 2 ns, and runs with Gear
integration, which also removes a 0.1 V numerical ringing of the converter output. The offset bench reads its
trip point at the slave latch's outputs, which the converter still loads.

Reference bitline over-discharged
---------------------------------

With two cells in series per row on RBL, a programmed cell's differential fell from 174 mV at row 0 to 117 mV
at row 15 while an unprogrammed one stayed at 183 to 188 mV (sense bench at tt). Each deselected stack's middle
node was kicked to about -0.34 V when its wordline fell, so its upper device leaked from RBL and the leakage
piled up over the read. The cell current also fell about 13% over the read as VWL drifted by 7 to 8 mV. The
reference is now one device per row with its source on vss (w=1, l=13.2) and one margin device (w=0.74, l=20).
Current does not scale as 1/L in the kit's models, so l=12 gave 0.55 of a cell at tt and 13.2 centres the ratio
at 0.49 to 0.53 over the corners. The models stop at l=20.2, so the margin quarter is trimmed by width. The
column bench then gives a worst differential of 132 mV (ss_cold) to 167 mV (ff_hot) on the schematic, with the
two polarities within 6.2% of each other in every row (column bench, one corner at a time, commit af09387).

VBN kicked at wake
------------------

VBN jumps by about 20 mV within 10 ns of EN rising and recovers with a time constant of about 3 us. About 70%
of the charge comes from the comparator tails, whose drains rest at vss in sleep and rise to about 1 V when the
enable switch above them closes. The rest comes from ``bias``, ``swing_ctrl`` and the first charge of the
wordline rail's sink. A w=1 l=2 nfet per column on enb, as a charge dummy, cut the drift over the read from 6.0
to 3.9 mV at tt but did not move the worst differential (149.7 mV against 148.5 mV), because the last rows are
read after VBN has settled, so it was left out. A real cure lies in the VBN node itself, a lower impedance or a
larger capacitance, and is not made yet.

Weak cells for the margin read
------------------------------

With the reference at 0.59 of a cell the half-width cell already read wrong with TEST low, so the margin rows
passed with the margin row dead. The margin netlist now holds a second weak cell (word 13, bit 12) that must
read 1 in a normal read and 0 in a margin read. Narrow cells carry more than their share of current in the
kit's models: a w=0.65 cell carries up to 0.733 of a cell at sf_hot, too near the 0.75 threshold, so the cell is
w=0.6 (0.59 to 0.70 of a cell). In a column-level read it reads 1 with 21 to 68 mV of margin at the five corners,
and with the margin row on it is flagged with 11 to 50 mV (column bench with the cell added, one corner at a
time). With the margin row dead the margin bench at tt reads both weak cells as 1, so margin_flags_weak is
missed (scratch copy of the bench).

Column layout
-------------

The kit's device generators draw at the origin, so every device size is a subcell of its own, placed by its
origin. Placed by bounding box, the vias sat 0.27 um off the device terminals. Source and drain pads on the
0.15 um gates came 0.12 um apart (met1.2), so the extra metal1 enclosure now runs along the contact strip. The
array's diffusion lay more than 15 um from a substrate tap (LU.2), so tap columns were added on both sides. The
first routing put 30.7 fF of wiring on BL and 1.85 fF between BL and RBL, because the bitline stubs ran the full
channel height beside the comparator's. With the bitlines in metal2 over the drains, their devices in a row and
channel of their own and a grounded shield between them, BL carries 14.2 fF of wiring and couples 0.75 fF to
RBL, a loss of 5% of the differential. BL totals about 30 fF with its devices, above the 25 fF of the plan. With
9.9 fF on the precharge ramp node the 50 nA ramp started the precharge 180 ns after the clock edge instead of
58 ns, and the differential fell to zero by row 7 (sense bench at tt with the layout in place). Narrow tracks and
inner nets placed nearest the rows brought it back. A single row of devices made the column 260 um wide, so the
comparator and converter moved to rows of their own, 130 um in all. The extracted column gives a worst
differential of 130.9 mV at tt and 114.7 mV at ss_cold (column bench on the rom_column configuration, commit
fb3eb87).

Corner crossings
----------------

``make crossings`` runs the shortest bench of each block once at four crossings that the five corners leave
out: ss devices at 0 C and 1.62 V with typical passives, ff devices at 70 C and 1.62 V with low passives, ss
devices with low resistors and capacitors (0 C, 1.62 V), and ff devices with high ones (70 C, 1.98 V). The
column bench, with the drawn column extracted, also runs the comparator and converter. Every block worked at
every crossing (commit 09128f1, master loads at w=1 l=3, ``make crossings``, which is ``signoff sim`` on
``signoff/records/crossings.toml``). The records before it, on commit bd98d22 and on commit d244d62 (master
loads at w=1.4 l=4.2, since taken back), gave the same picture; at d244d62 the worst swing loop margins were
60.7, 58.7, 60.4 and 56.5 deg in the order of the table, so the shorter loads cost the boosted loop 4 to 6 deg
here, as they did at the five corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Swing loop, worst phase margin (deg)
     - Wordline loop, worst phase margin (deg)
     - Wordline settling, row (ns)
     - Column, worst differential (mV)
     - Column, bits wrong
   * - ss, 0 C, 1.62 V, typical passives
     - 56.1
     - 67.7
     - 816
     - 125.4
     - 0
   * - ff, 70 C, 1.62 V, low passives
     - 53.8
     - 56.0
     - 841
     - 140.4
     - 0
   * - ss, 0 C, 1.62 V, low passives
     - 56.0
     - 67.7
     - 814
     - 125.3
     - 0
   * - ff, 70 C, 1.98 V, high passives
     - 51.0
     - 48.0
     - 848
     - 152.9
     - 0

The wordline settling misses the plan's 300 ns at every crossing, as it does at the five corners
(``signoff/pending``). The offset bench is a 30-sample run and is not part of this record.

Margin read over mismatch
-------------------------

``make margin-mismatch`` reads one column with the margin row on over 30 fixed-seed mismatch samples at tt and
30 at ss_cold. One copy of the column has every cell programmed and must read 1 in every row, the other has a
half-width cell on every row and must read 0. No sample brought a nominal cell's bitline within 37 mV of a wrong
decision at the sense edge, nor a half-width cell's within 66 mV. Yet in 6 of the 60 samples DOUT came out
wrong: at tt, sample 4 read all 16 nominal cells as 0 and sample 10 read 9 of them as 0 (rows 0 to 8), and at
ss_cold, samples 3, 6, 7 and 12 each missed one half-width cell (commit bd98d22). The failure therefore lies after
the bitlines, in the comparator's latches or the converter under mismatch. The offset row measures the trip
point at the slave latch and cannot see a converter that holds its output. The cause was traced later (Master pulled
through its input pair while it holds); after the repair one sample of 60 was wrong. Runs of the same decks by hand, outside the sign-off, gave other mismatch
draws than the sign-off's runs, so the samples are named by the sign-off's numbering only.

First sign-off with the drawn column
------------------------------------

The first ``.ci/run`` with the drawn column in every whole-circuit bench (clean clone of commit bd98d22) did not
pass. It met these failures, mended as told below:

- At ss_cold the read and sense runs met ngspice errors 'time reversal in Icarus Shim VPI' just after several
  clock edges, so their figures at that corner were voided. The same checkerboard read at
  ss_cold with the schematic column ran without the error and read every bit right (``signoff sim`` with
  ``--schematic``, commit bd98d22). Cause and fix: Co-simulation time reversal, below.
- At sf_hot word 1 of both patterns came out as a copy of word 0, word 3 of the second pattern kept one bit of
  word 2 and its word 4 lost its five ones. The replica swing at the first sense edge was 391 mV at sf_hot and
  412 mV at ss_cold against 270 mV at tt, so VBP had not settled for the first reads. The drawn column adds
  wiring to VBP and to the comparator's slow nodes (21 to 23 fF on each master output, 17 fF on each slave
  output), which slows both the swing loop's wake and the latches.
- The margin read flagged 8 (ff_hot) to 112 (ss_cold) nominal bits, while both weak cells were flagged.
- The active current at tt rose to 11.3 uA, within the 12 uA limit, from 4.5 uA on the schematic. The same read
  at ss_cold drew 4.36 uA with the schematic column and 9.94 uA with the drawn one, so the rise is the drawn
  column's wiring on its clock and precharge nets, switched in all 16 columns every cycle.
- The wordline rail settles within 1% only 796 to 842 ns after a row is selected (wordline_loop at the five
  corners), against the plan's 300 ns.

With the schematic column the same checkerboard reads at sf_hot and ss_cold and the margin reads at tt and
ss_cold were clean (``signoff sim`` with ``--schematic``, commit bd98d22, without wire estimates on the bitlines). Until the drawn column's wiring was
cut down, the whole-circuit benches ran the schematic column (commits ae51ee1 to 9fed040), with bitline wire
estimates of 12 fF on BL and on RBL written into rom_core, because LVS refuses them in the column itself.

Master latch too slow for its drawn nodes
-----------------------------------------

Waveforms of column 1 in the checkerboard read at sf_hot with the drawn column (``signoff sim`` of
read_checkerboard, its deck rerun with more nodes saved and with the boost trial below, layout of commit
9fed040) showed the cause of the stale
words. The master tracks the bitlines while CLK is low, starting from its last decision, which it holds at
full swing. In the half cycle before the sense edge of word 1 the bitlines opened 142 mV the right way, but the
master's outputs had only crossed over and stood 44 mV apart the right way 2 ns before the edge, and for word 2 only
19 mV. Each output is a load of about 8 Mohm (200 mV at the 25 nA tail) on its node, and the drawn node
carries 21 to 23 fF of wiring and of the load's n-well (its body is the output) on top of about 12 fF of device
charge, so the time constant grew from about 100 ns to about 270 ns against a 500 ns half cycle. In the first
microseconds after EN, VBP is still above its final value, the swing is near 400 mV and the load resistance
near twice as high, which is why the first words failed first. Three attempts:

- Pairs on tracks of their own with ground on both sides (master, slave and converter pairs, VBP, VBN). The
  asymmetric couplings fell from up to 3.4 fF to under 0.8 fF, but each master output rose to 26 to 27 fF,
  and the reads got worse: 40 bits wrong in the checkerboard at sf_hot, 112 nominal bits in the margin read at
  tt (``signoff sim`` with that layout). The shields were taken out again.
- Twice the boost current in the swing controller (the three boost devices at l=4): VBP came within 50 mV of
  its final level 3.64 us after the start instead of 3.87 us at sf_hot, too little to matter, and the boosted
  phase margin fell by 4 deg. Not kept.
- The comparator channel split into a lower band for the comparator row's own nets and an upper band for
  the nets that the bitline row drops into it, so that comparator devices sit under the bitline row wherever
  their wires stay in the lower band. The column narrowed from 119 to 92 um and the master outputs fell to
  about 18 to 19 fF. Then the master's tail was doubled (w=2 l=4, 50 nA) with loads of half the length
  (w=1 l=3), so the swing stays 200 mV at half the resistance and the time constant is about half. The slave,
  which follows a full-swing master, keeps its 25 nA. With both, one column's margin read (margin_column) read
  every nominal cell as 1 and every half-width cell as 0 at tt and ss_cold, the whole margin read at tt had no
  nominal bit wrong, and the checkerboard reads at sf_hot and ss_cold were right in every bit, where the
  ss_cold run also met no 'time reversal' from the co-simulation (``signoff sim``, that layout and comparator,
  with the rom_core of commit 9fed040). Offset sigma went from 6.21 to 6.88 mV (30 samples at tt), and the
  swing loop's boosted phase margin from 57.3 to 49.0 deg at fs_cold, because the shorter loads put less gate
  on VBP; the swing_loop bench still loads VBP with schematic comparators and 30 fF of wire, so the drawn
  column's 20 fF a column on VBP is left out there.

The doubled master costs 16 x 25 nA. The checkerboard read at tt then drew 11.93 uA against the 12 uA
limit (``signoff sim``, this layout and comparator, rom_core without bitline estimates). Two further layouts
were tried and not kept:

- The bottom row reordered (precharge ramp, clock gating, converter) for the least wiring on the nets that
  switch every cycle: clkb, clki, pchb and the converter's nodes went from 225 to 192 fF a column in the
  extraction. One column's margin read (margin_column at tt) was right, yet the whole-circuit checkerboard read
  at tt had 128 bits wrong and the margin read at ss_cold 112, every word read as zeros. The extraction showed
  each slave output coupled 2.1 fF more to one of the slave's clocked tail nodes than the other.
- The same order with the comparator and converter pairs on tracks of their own between ground tracks, which
  brought those asymmetries under 0.5 fF (about 1 fF from clkb to the converter's drains): the checkerboard
  read at tt still had 136 bits wrong, with or without the bitline estimates in rom_core, while the earlier
  row order read every bit right with or without them. The cause is not traced; it lies in the bottom row's
  order, which the column benches do not catch.

The whole-circuit benches now run the drawn column, and rom_core carries estimates only for the lines across
the array.

Master pulled through its input pair while it holds
---------------------------------------------------

``make margin-mismatch`` on commit 9cc168b had nominal cells flagged in 6 of the 60 samples (tt samples 4, 18,
20 and 21, ss_cold samples 4 and 20, one to eight cells each), while every bitline pair stood at least 36 mV the
right way at its sense edge and no half-width cell was missed. The deck of tt sample 4, rerun with the master's
nodes saved, reproduced its 8 wrong cells and showed the cause. At the sense edge the master stops tracking:
its tail moves from the input pair to the latch pair, but the pair stayed on the outputs with its common
source floating. In the same few ns the row changes, and the falling wordline pulled RBL down 200 mV and BL
70 mV. From 80 to 150 ns after the edge the precharge lifts both bitlines to VDD, and the floating common source
followed through the pair, charged from the master's outputs. In row 3 the master held 69 mV the right way at
the edge, about 60 mV until the precharge, 20 mV at 150 ns and -91 mV at 300 ns. The master's latch regenerates
slowly (a time constant above 100 ns), so a kick of a few tens of mV in its first 150 ns decides it. The drawn
wiring added its own kick: pchb ran one track from sa_mp and coupled 0.81 fF to it against 0.24 fF to sa_mn,
and the floating common source 1.77 fF against 0.85 fF.

Two switches, gate clkb, between the pair's drains and the master's outputs (xmswp and xmswn, w=1 l=0.5) cut
the pair from the outputs while the master holds. Added by hand to the extracted netlist of tt sample 4, they
brought its wrong cells from 8 to 1 (row 9, 44 mV at its edge, still pulled by pchb). In the layout the
master's outputs now run on tracks of their own between two ground tracks of the comparator channel. The
largest coupling difference left to them is 0.24 fF, from the latch tail, and 0.12 fF from clki; the slave's
and the switches' own devices couple the two outputs alike (commit 19fd83e). With both, the record had one
sample of 60 wrong: tt sample 14 flagged 4 nominal cells whose bitlines stood 59 to 71 mV the right way. Its
master tracked with a gain of about 0.67 where the nominal run gives 1.25, and settled about 40 mV off. The
offset row gave 9.49 mV (30 samples at tt, limit 10 mV), with samples at -29 and +20 mV.

The switches were then tried as pfets, gate clki, which keep the pair's drains at the outputs' level while
tracking: the offset row gave 10.06 mV, and tt sample 14 with them in its extracted netlist flagged 6 cells. Not
kept. The offset bench keeps each device's mismatch draw when only sizes change, so each device was then
tried at four times its area, the same samples compared: the input pair moved the two outliers to -30 and
+20 mV, the latch pair to -24 and +18 mV, and the master's loads (w=2 l=6) to -4 and +13 mV, with most samples
a few mV more positive, the mark of a slower master; loads that wide also broke the sense row's spacing to its
tie. The loads' threshold mismatch sets most of the offset: each is a subthreshold device, whose current moves
by about 11% per 4 mV. At twice the area (w=1.4 l=4.2, the same w/l) the offset row gave 6.01 mV over samples
from -12 to +12 mV, the checkerboard at sf_hot read every bit right, and the swing loop's boosted phase margin
at fs_cold rose from 49.06 to 54.27 deg from the longer gates on VBP (``signoff sim``, commit d244d62).

``make margin-mismatch`` with both changes (commit d244d62) read every nominal cell as 1 and every half-width
cell as 0 in all 60 samples, with nominal bitlines down to 42.6 mV the right way at tt and 35.6 mV at ss_cold,
and half-width ones down to 40.7 mV at tt and 53.3 mV at ss_cold. Sixty samples bound the rate of a failing
part only to a few percent; the record is not a yield figure.

The larger loads were not kept. ``.ci/run`` on a clean clone of commit d0030b3 read the checkerboard with 8 bits
wrong at ss_cold, the second pattern with 30 and the margin read with 30 nominal bits flagged, while every
other corner read right. The replica swing at the first sense edge was 540 mV at ss_cold, against 235 mV with
the smaller loads: the 32 master loads of a read path, each a strongly inverted gate of 5.9 um2 on VBP, doubled
that part of VBP's load and the swing loop woke more slowly. The second pattern lost bits in words 3 to 5, 7
and 9 and read words 10 to 15 right; the waveforms of that run were not read, so the slower master is the
likely cause but not a shown one. The checkerboard at sf_hot,
the corner tried before the loads were taken in, had read right; ss_cold was not tried. The loads went back to
w=1 l=3 (commit 6c81ca9), so the design stands with the switches and the guarded tracks: its margin record is
the one sample of 60 above (commit 19fd83e, ``signoff/pending``) and its offset 9.49 mV. Larger loads need a
VBP that wakes faster first.

Sign-off with the drawn column
------------------------------

``.ci/run`` on a clean clone of commit 3832b9e with an empty HOME, the drawn column in every whole-circuit
bench, took 51.2 minutes and 290 CPU minutes on eight threads, and ended SIGNOFF OPEN for both configurations
with only the rows of ``signoff/pending`` open. Both patterns read right at all five corners, the margin read
flagged both weak cells and no nominal bit at every corner, the bitline differential was 127.1 mV at worst
(ss_cold), the active current 11.93 uA at tt, and the three circuit faults and the layout fault were caught.
The margin mismatch and crossings records were not rerun with this comparator and layout.

Sign-off with the switched master
---------------------------------

``.ci/run`` on a clean clone of commit 6c81ca9 (switches and guarded tracks, master loads at w=1 l=3, the wire
estimates of commit d244d62) did not pass. At sf_hot the checkerboard read and the sense run stopped with the
ngspice error 'time reversal in Icarus Shim VPI' at 20.007 us, at the clock edge that captures the last word,
so the sign-off voided their figures and gave an error on all_bits_checkerboard, last_word and
bitline_differential. It is the co-simulation error met at ss_cold in the first sign-off with the drawn column,
here at another corner; its cause and fix are in the next section. Every other row was met at every corner: both patterns elsewhere
read right, the margin read flagged both weak cells and no nominal bit at every corner, the worst bitline
differential was 131.2 mV (ss_cold), the active current 11.69 uA at tt, the sleep current 6.15 nA at ff_hot,
the offset 9.49 mV, the swing loop's worst phase margin 49.06 deg (fs_cold) and the wordline loop's 48.03 deg
(ff_hot). The three planted circuit faults of the read path were caught (faults 3 of 3), the column's layout fault
too, and the run ended SIGNOFF FAIL for wilrom (exit 2) after 80.8 minutes and 480 CPU minutes.

Co-simulation time reversal
---------------------------

Cause. d_cosim advances Icarus at each analog step that has converged. When Icarus gives an output (the
sequencer's outputs change at every clock edge) more than the model's ``delay`` (1 ns by default) before the
end of the step, d_cosim sets a breakpoint just after the output and ngspice takes the step again to there.
When that retry fails to converge or is rejected for its error, ngspice cuts the step to an eighth, which can
land before the clock edge that Icarus has already run; Icarus cannot go back, and the shim prints 'time
reversal' when the gap is more than one tick (1 ps, the RTL's time precision). With a 2 ns step limit a step
can end up to 2 ns after a clock edge, so the truncation comes at many edges and the failed retry now and then.
At sf_hot the step ended 9.6 ps before the clock event at 20.007044 us (``XSPICE time is behind vtime`` in the
log). The runs are deterministic: the sense deck of that run, rerun by hand from its folder, gave the same
error at the same time.

Fix. benches/whole_circuit.inc gives the sequencer a clock-to-output delay of 3 ns (``delay=3n``), longer
than the 2 ns step limit of every deck that includes it, so an output never comes more than ``delay`` before
the end of a step and no step is truncated for it. The same sense deck with only that change ran to the end
without the error, and its worst differential moved from 146.63 to 146.77 mV (sf_hot, by hand in a scratch
copy of the run folder of the clean-clone run of commit 6c81ca9). tests/test_benches.py checks that every deck
that includes whole_circuit.inc keeps its step limit below the delay. The boundary cells' adc_bridge adds 1 ns,
so the sequencer's outputs now come about 4 ns after CLK crosses half the supply; the read path's timing is set
by the 1 us clock and moves by that much.

``.ci/run`` on a clean clone of commit 08ef1fb with an empty HOME then ended SIGNOFF OPEN for both
configurations with only the rows of ``signoff/pending`` open, and no run met the co-simulation error. Both
patterns read right at every corner, the worst bitline differential was 131.37 mV, the first word came at
5.975 to 5.978 us and the last at 20.038 us at most, the active current was 11.69 uA at tt and the sleep
current 6.15 nA at ff_hot, and the three circuit faults and the layout fault were caught. It took 88.2 minutes
and 467 CPU minutes on eight threads, with other simulations sharing the machine for most of it.

Sign-off with the model, signature and sequencer
------------------------------------------------

``.ci/run`` on a clean clone of commit b3e6818 with an empty HOME added the model bench at five corners, the
signature in both reads, the sequencer's Icarus bench and reset test, the OpenROAD flow and two planted faults
(the signature fed low bit first, the model's reference device at the cell's length). Every row of the read
path was met and every fault caught, so its configuration ended SIGNOFF PASS, and the column's ended SIGNOFF
OPEN on its tool row. It took 95.4 minutes and 509 CPU minutes on eight threads, the longest clean-clone run so
far and under the 120-minute bound. The model bench adds about 3 minutes of one core a corner, the flow about
one minute, and the fault stage grew from 1258 to 1870 s.

Wire estimates across the array
-------------------------------

rom_core carried 25 fF on each wordline, 40 fF on VWL and 30 fF on VBP and on VBD for the wiring between
columns, set before the column was drawn. At the drawn pitch of 92 um a wordline crosses 15 gaps of about
75 um between the pieces that the columns' extraction covers (the 17 um over each column's cell and reference
devices), 1.1 mm of metal1 0.23 um wide, about 98 fF by the kit's Magic coefficients (25.8 aF/um2 of area and
40.6 aF/um at each edge). tools/write_core.py now writes 100 fF on each wordline and on the margin wordline,
and the column, margin column and wordline loop benches carry the same. Beside the gates that a wordline
drives (16 cells of 6 um2 and 16 reference devices of 13.2 um2) the rise is a few percent of its load. The
lines along the rows reach into each drawn column only as far as its port tracks, so the gaps between columns
are not extracted either: at the same 87 aF/um over 15 gaps, VBP (30 um a gap) now carries 40 fF, VBD (61 um)
80 fF, the master bias line (4 um) 10 fF, CLK (48 um) 60 fF and EN (11 um) 15 fF, in rom_core and in every
bench that stands in for it. VWL runs along the drivers and keeps 40 fF. With these estimates the wordline loop
at ff_hot gave 48.03 deg and a row settling of 846 ns, and the swing loop at fs_cold 49.06 deg (``signoff
sim``, the comparator of commit 19fd83e with these estimates, which is the design of commit 6c81ca9).

Run times
---------

One run of each bench at tt of commit b3e6818, on one thread of this machine (CPU time); Sign-off time below
gives the benches' times since the solver and step changes:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - Note
   * - read_checkerboard, read_unique, margin, sense
     - about 10 min each
     - whole circuit, 23 us with a 2 ns step limit; about 2,300 transistors with the sequencer in Icarus
   * - wake
     - about 7 min
     - whole circuit, two wakes in 16.6 us
   * - sleep
     - about 5 min
     - whole circuit, 12 us with EN low
   * - offset
     - 21 s a sample
     - comparator, converter, bias and swing controller, 70 us ramp; 30 samples for the row
   * - swing_loop
     - under 10 s
     - two AC sweeps
   * - wordline_loop
     - about 5 min, about 8 min with the drawn column
     - 16 columns with their drivers and bias, a 2.4 us transient and 21 pairs of AC sweeps
   * - column, margin_column
     - about 2 to 3 min
     - two columns, with the other fourteen stood in for by their loads
   * - wordline_level
     - a few seconds a sample
     - operating point, 30 samples for the row

A whole-circuit run takes about 10 minutes alone and about 14 minutes when eight run at once, as the sign-off
does on this machine. The whole sign-off run at five corners then takes about an hour on eight threads (rounds of
eight whole-circuit runs seen in the clean-clone run of commit afbe4c2), within the 120 minutes that CI allows
but above the 30 minutes it aims at.

Converter leakage, offset and memory
------------------------------------

The first converter used plain pfet_01v8 at l=0.15, which leak about 2 nA each when off at ff_hot, 7.9 nA per
converter in sleep; every pfet of the block is now pfet_01v8_hvt, and a converter draws 0.13 nA or less in
sleep. Minimum-size input and cross-coupled nfets gave 43 to 96 mV of offset on four seeds; the input pair is
now 0.42/0.7 and the cross-coupled nfets 0.84/0.5, about 21 mV of sigma at tt, against an input of at least
175 mV. With the latch nodes on the upper nfet of each NAND of the set-reset latch, the trip point moved 30 to
40 mV towards the previous decision; the latch nodes now drive the grounded nfets. The input pair's channel
charge kicked the 8 Mohm STSCL outputs by about 100 mV, which dummies tied to clkb now cancel to 2.8 mV after
100 ns (converter block benches at five corners).

Row change while the master tracks
----------------------------------

The drivers passed SEL straight to the wordline. A kit flop moves SEL about 0.3 ns after CLK, while each
column's clkb falls 2.5 to 4 ns after CLK, so the falling row coupled into BL and RBL unequally while the master
still tracked: the reference device has more than twice a cell's gate area, and in the drawn column a 1 lost 66
to 80 mV within 30 ns of the sense edge. The whole-circuit benches hid it, because the co-simulation moved SEL
about 4 ns after CLK. Each driver now holds SEL in a latch that one row clock (``row_clock``) opens for all 17
drivers, 6.9 ns (ff_hot) to 14.3 ns (ss_cold) after CLK. Only its rising edge is slowed, by one long pfet and
one long nfet, and the latch is cleared while EN is low. The row changes 5.3 to 12.9 ns after the last master
has cut its input pair and 84 ns or more before precharge starts (column bench at tt, ss_cold and ff_hot, worst
of the 16 row changes, read from its waveforms). The column and sense benches launch SEL from a kit multiplexer
switched by CLK, so it moves 0.5 to 1.3 ns after CLK, and read each column's differential at the moment its clkb
falls through half the supply. The worst differential is 135.4 mV at tt and 120.8 mV at ss_cold. With the row
clock's long devices cut to l=0.15 in a scratch copy the latch opened 0.8 ns after CLK, the row changed 0.48 ns
before the master's cut, and the column bench at tt read 97.8 mV, so the column row fails without the row clock.
Four symmetric delay stages first drew 174 nA at tt and 1 MHz with their 17 latch loads; slowing only the
rising edge brought that to 120 nA.

Kit flops for SEL in the column bench
-------------------------------------

A sky130_fd_sc_hd__dfxtp_1 clocked by the bench's CLK did not give a clean SEL. With D changing at CLK's falling
edge it captured on falling edges at ff_hot, and with D moved to mid-cycle it still failed at tt and ff_hot.
Each SEL is now launched by a kit multiplexer (mux2_1) switched by CLK, which moves it a gate delay after CLK at
every corner.

Writing a vector that was not saved
-----------------------------------

ngspice's ``write`` of a vector that the deck never saved fails the whole write with 'no writable vector found',
and the run gives no figure. The column bench met it when it wrote the row clock's waveform; every vector that
it writes is now saved.

Column bench without its load comparators
-----------------------------------------

Once the column's configuration listed the drawn column alone, the column bench stopped with 'unknown subckt'
on its fourteen stand-in comparators, whose schematic no longer came with the configuration. The deck now takes
the schematics of every block that it needs besides the column, the comparator included. The model bench builds
its column deck from the same file, and reads ``$ROOT`` in it as the project's root.

VBN after a wake and a re-wake
------------------------------

VBN is the master diode's own node and recovers from any charge put on it with a time constant of about 3 us
(50 nA in weak inversion against about 4 pF of tail and mirror gates and the bench's 2 pF). Every tail and
mirror unit on VBN sits behind a series switch on its drain. At wake the drains rise from vss to their working
level and the gates take charge from VBN, and at sleep they give it back. In a block bench of bias, swing_ctrl,
wl_level and sixteen comparators (schematics, tt), VBN stood 10.4 mV (2%) above its sleep level at the first
wordline of a wake and 4.2 mV above it at the first wordline of a wake that came 2.7 us after EN fell in the
middle of a read, and EN's fall took it 22.5 mV low. ``bias`` now carries a balance device of 80 um2 (w=10 l=8)
with its gate on VBN and its source and drain on the inverted enable, whose channel takes and gives back about
the same charge the other way round, and 10 pF of MIM capacitor on VBN. In the block bench VBN then stood within
0.44% of its sleep level at each first wordline at the five corners (1.3 to 2.0 mV).

The wake bench on the whole circuit at tt still gave 2.15% at the first wake, 0.58% after the cut-short read and
0.57% at the re-wake (commit 1ba7dea, the drawn column of that commit). The extracted column couples its EN
track to its VBN track by 5.88 fF, about 94 fF over sixteen columns, and EN's 1.8 V step puts about 170 fC on
VBN at every wake, which the block bench did not have. The same extraction couples VBP by 4.36 fF to clki and by
about 2 fF each to qp and qn in every column.

Wake bench with a read cut short
--------------------------------

The wake bench woke twice and scored word 0 of each, so the state after EN fell in the middle of a read was
never read through. It now reads in full with EN 30 ns before a CLK edge, then starts a read that EN cuts short
with row 3 selected, and reads in full again 2.73 us later with EN 30 ns after an edge. Every word and the
signature of both full reads are scored, the words of the read cut short as far as they came, and the swing is
printed at the first and the last sense edge of both full reads. At tt every word and both signatures were
right, and the swing was 204.5 and 170.6 mV at the first sense edges and 141.7 and 130.6 mV at the last ones
(commit 1ba7dea): the replica swing falls over a read, well below the 184 mV reference that the block bench
gives at tt. The reads are right with it.

Step limit of the whole-circuit benches
---------------------------------------

The whole-circuit decks ran with a 2 ns step limit, which the co-simulation's 3 ns output delay had to exceed.
The checkerboard read at tt took 705 s of CPU with it and 475 s with a 10 ns limit and the sequencer's delay at
12 ns, with the same bits, signature and current (11.695 against 11.697 uA), and read right at ss_cold and ff_hot
too (commit 76ed6f2 in scratch copies). The whole-circuit decks now run at 10 ns. SEL then reaches the drivers
about 13 ns after CLK in those benches, after the row clock has opened, so the row changes when SEL arrives,
still while the master holds and before precharge starts. The column and sense benches, which read the
differential at the master's cut, keep their 2 ns limit, and the power bench runs the sequencer's own gates.

Sequencer reset lost behind its clock gate
------------------------------------------

With the sequencer's clock stopped while EN is low, the flops saw no edge, and ``negedge EN`` fired neither in
the testbench, which declared EN as 0, nor under d_cosim, so every output went unknown once EN rose. The reset
then came from a net, ``sleep = ~EN``, which d_cosim passes at time zero (checked with a small d_cosim deck), and
the testbench starts EN at x and drives it to 0 at 1 ns, as at power-up.

Sequencer reset lost at time zero
---------------------------------

With EN declared ``logic EN = 0`` in a testbench, a variable's initial value that makes no event, and CLK running
from time zero, the RTL in Icarus left 53 output bits unknown, among them SEL, DATA, VALID, DONE and SIG, and
after EN rose at 3.01 us it raised no VALID within 30 us and left DONE and SIG unknown (logic bench, start-low
case, commit a31ae36). The flops reset on the rising edge of the net ``sleep = ~EN`` of the note above, and its
update from x to 1 at time zero came before the ``always_ff`` processes waited on it. The gated clock cannot make
up for it: ``clock_on`` is 0 while EN is low and ~DONE, unknown, once EN rises. The logic benches set EN low
from an initial block or after an unknown start, each an event that comes after the flops wait, so none showed
it. ``sleep`` is now set by an ``always_comb``, which the SystemVerilog standard runs once at time zero after
every procedure has started, so it rises while the flops wait. The start-low case then reads the 16 words and the
signature right with no unknown output bit, and a copy with the old assignment is the planted fault
sleep_from_net. yosys (``tools/seq_gates.tcl``) writes the same gate netlist byte for byte as before, so the
transistor-level benches are unchanged, and silicon never had the fault, since its reset flops act on the level
of their reset input. The flow's synthesis gave the same netlist but for its source paths, and ``flow/run.sh``
the same setup and hold slack, 297.55 and 0.117 ns, with no routing violation. Under d_cosim the checkerboard
read at tt read every bit and the signature right, its last word at 20.04 us (``signoff sim``).

Decoded DONE and BOOST
----------------------

With SEL, ADDR and VALID decoded from a 5-bit step counter, DONE and BOOST decoded from it too could pass through
a false state for a moment when several counter bits change at once (15 to 16). They reach the analog path as
ANA_EN and BOOST without a latch, so DONE and ``started`` are flops of their own. SEL may still glitch for a
moment after an edge, which the drivers' latch, still closed then, does not pass.

Flops behind a weak clock driver
--------------------------------

In the first gate-level simulation one and2_0 drove the gated clock of 38 flops, and DONE rose at edge 16 instead
of 22. Each gated clock has its own buffer in the bench netlist, and the flow builds a tree on each.

Clock tree and port buffers of the first flow
---------------------------------------------

The 74 delay buffers of the first flow netlist were clkdlybuf4s15_1 cells that ``buffer_ports`` inserted during
placement (18 on inputs, 57 on outputs), not hold repair, which found nothing to fix. ``DONT_BUFFER_PORTS = 1``
removes them. The stock clock tree also put root and delay buffers on CLK to balance the clock gate's latch
against the registers, and those ran while EN was low. The tree is now built on the two gated clocks alone, with
clkbuf_4 and clkbuf_8 and no dummy loads: 175 cells, 40 flops, 2 latches and 8 clkbuf_4 against 280 cells, 61
flops and 9 clkbuf_16, with setup slack 297.06 ns, hold slack 0.113 ns and no routing violation (``signoff sim``
of the flow at commit a875beb).

Flops at transistor level and the charge tolerance
--------------------------------------------------

With ngspice's default charge tolerance, bit 0 of the sequencer's step counter fell and rose again about 1 ns
before the second gated clock edge in the power bench, and the read ran one edge late. At 1e-17 the run took 7
CPU minutes to reach 1.005 us, and at 1e-16 every step was right through 6 us, at about 3.3 CPU minutes a
simulated microsecond.

Read path clock in sleep
------------------------

With the sequencer at transistor level the sleep bench at ff_hot drew 608 nA on VDDD with EN low, nearly all of
it the boundary buffer on CLK charging the read path's clock net, which ran on while the sequencer's own clock
was gated (sequencer 47.6 nA, of it 11.1 nA leakage and the rest its clock gate's latch following CLK). The read
path's clock now comes through a kit and2 gated by ANA_EN, so it stops in sleep and after DONE.

Switched wiring of the drawn column
-----------------------------------

The first drawn column carried 226.6 fF a column of wiring on the nets that switch every cycle. Reordering the
bottom row (clock gating under the master, the converter's drain pair under its input stage), giving
rail-to-rail nets the tracks nearest their row, climbing at the nearest free x on either side and running long
switched tracks in metal3 brought it to 127.4 fF, and the checkerboard read at tt from 11.70 to 9.09 uA (``signoff
sim``, commit c48a8f1's geometry). A climb search that stepped only right first pushed clki and the converter's
drains to the column's edge. A via2 drawn at its 0.2 um cut gave 174 Magic DRC errors, since Magic draws via2 at
the cut plus its enclosure. The converter's input stage moved into the bottom row raised qp and qn from 18 to 27
fF and was put back. Each terminal costs about 0.85 fF of stub, vias and contact, so about 70 fF is set before
any track is drawn, and the 60 fF limit needs the clocked switches side by side and abutting devices
(``signoff/pending``).

Bias lines beside the enable track
----------------------------------

VBN runs beside EN for about 65 um in the comparator channel, 5.2 fF a column, and VBP is crossed by the EN
and clkb tracks. A second layout ran both bias lines between ground tracks above the master's outputs, clkb and
en whole in the bottom channel with short local pieces, and vdda on the bottom channel's top track. VBN then
coupled 0.20 fF to EN, and the column bench read 143.2 mV at tt and 133.3 mV at ss_cold, DRC and LVS clean
(commit 6a40dd0). In the whole circuit, though, the checkerboard read at tt read every bit 1 from word 8 on, 64
bits wrong, and 120 at fs_cold, and the second pattern lost 54 bits at tt and 15 at ff_hot (.ci/run on a clean
clone of commit 1989fe0, stopped there). The first layout's geometry read both patterns right at tt, fs_cold
and ff_hot with the same read path (``signoff sim``, scratch copy), so the second layout was taken back. Its
cause is not traced; the column bench, whose other fourteen columns are schematic stand-ins, did not show it.
VBP keeps about 2 fF to qp and qn and 1.3 fF to the master's outputs through the loads' own gate-to-well
capacitance, since each load's well is tied to its drain. A metal1 track crossed by a metal2 wire couples
0.073 fF in Magic's extraction.

Sign-off time
-------------

The ``.ci/run`` of commit d3ca6b5 did not finish within CI's 120 minutes: it had finished the read path's
rows and was running its planted faults when it was stopped. The whole-circuit reads had grown to about 11 CPU
minutes each, the wake bench with three wakes in 55.6 us to over 20, and the power bench takes 40. Profiles
with ``rusage`` (scratch copies of run folders of commit d3ca6b5, tt) showed where the time goes:

- Netlist expansion. Each kit transistor is a subcircuit holding its 48 binned models, and ngspice's expansion
  time grows with the square of the instance count: 3.6, 14.2 and 51.0 s for 500, 1,000 and 2,000 plain
  nfet_01v8. A whole-circuit deck (about 2,300 transistors) spends 72 to 100 s before its first step, and the
  power and sleep decks with the sequencer's gates (about 4,000) about 390 s.
- The solver. ngspice's default sparse solver took 0.24 of the analysis time of a read in factoring; KLU
  (``.option klu``) cut the analysis of the first 8 us from 136 to 116 s.
- The 2 ns step limit of the column, sense, model and offset decks, kept from the first converter.

Changes, each checked against the run it replaces:

- KLU in every whole-circuit deck, the column decks, the offset deck and the wordline loop. The checkerboard
  read at tt gave the same bits, signature and current (9.0264 uA) in 454 s of CPU instead of 658 s; the
  wordline loop printed the same level, settling and 21 phase margins in 271 s instead of 324 s.
- A 10 ns step limit in the column decks (sense, column, the model's column) and the offset deck. The sense
  deck at tt gave a worst differential of 140.60 mV against 141.11 mV with 2 ns and no bit wrong, in 98 s
  instead of 194 s; ``signoff sim`` then gave 132.99 mV at ss_cold and 153.68 mV at ff_hot. Three offset samples
  gave the same offsets (4.00, 1.00 and 19.00 mV) in 8 to 13 s instead of 26 to 30 s. The model bench took 90 s
  at tt instead of 287 s and its agreement row read 3.93%.
- The sleep deck at a 10 ns step with KLU: 1.8625 nA at tt against 1.8637 nA, and 4.317 nA at ff_hot in 172 s.

A wake bench that dropped its first full read, the read_checkerboard bench's read with the same core and EN,
ran in 32.6 us instead of 55.6 us (a read cut with row 3 selected, then a full read 2.73 us later; commit
b658a5a). At tt every word and the signature of its full read were right and VBN stood 1.74% and 1.08% off its
sleep level at the two first wordlines. It scored only one of its wakes in full, against the plan's wake bench
that scores both, so the three-wake bench came back (commit 05be4e8) with KLU.

Tried and not taken: trapezoidal integration cut the read's analysis by another 24% with the same bits, but the
converter's output rings with it (Converter decisions lost to the time step). ngspice's device bypass moved the
sense deck's differentials by 4 mV at tt. The power bench with the default charge tolerance and trapezoidal
integration read all 256 bits wrong, so it keeps its 1e-15 charge tolerance, Gear and KLU, about 40 CPU
minutes.

``.ci/run`` on a clean clone of commit 891bbd9 with an empty HOME then took 74.9 minutes on this eight-thread
machine with little else running, against 120. It passed the 142 tests; the column's configuration ended
SIGNOFF PASS (rows 106 s, layout fault 134 s) and the read path's SIGNOFF OPEN with only rows of
``signoff/pending`` open (rows 2816 s, faults 1272 s). Both patterns, the wake bench's two wakes and the margin
read were right at every corner. The sign-off started the power bench about 15 minutes in, after the reads and
the wake, and it was the last run of the rows. Each planted fault runs its row's bench at the five corners one
after another, so the wordline loop's fault (five runs of about 4.5 minutes) sets the faults' time. The CPU
time of the whole run was not recorded; summed from the single-run times above it is roughly 300 CPU minutes
(an estimate), which two threads would not finish in 120 minutes.

With the three-wake bench back, ``.ci/run`` on a clean clone of commit 05be4e8 with an empty HOME took 78.1
minutes, with the two waveform benches of the datasheet sharing the machine for its first 27 minutes. It passed
the 142 tests; the column ended SIGNOFF PASS (rows 124 s, layout fault 161 s) and the read path SIGNOFF OPEN
with only rows of ``signoff/pending`` open (rows 2994 s, faults 1212 s). Every word and signature of every
read was right at every corner, the five faults were caught, and the figures other than the wake bench's were
those of the run of commit 891bbd9. VBN missed its 1% at the first wake from a long sleep at every corner (1.29
to 2.44%) and met it at the read cut short and at the re-wake (0.39 to 0.77%). The plan's target of 60 minutes
on eight threads is not met; the power bench (started about 18 minutes in, after the reads and the wake) and
the wordline loop's fault set the time.


Offset bench at the read's common mode
--------------------------------------

The offset bench held both comparator inputs at VDD-0.2 V from 1 kohm and ramped their difference. In a read
both bitlines start above VDDA once the precharge gate rises (the precharge pfets' gate charge kicks them, to
about 1.86 V at tt in this bench) and fall by about 0.2 V before the sense edge, so the bench measured the
offset at a common mode the column never has. It now precharges two lines with the column's own clock gate,
precharge gate chain, precharge pfets and sleep clamps, and in the clock's low half the lines float on 34 fF
each with the comparator's inputs (26.7 fF placed, the rest from the devices, read from the discharge slope at
tt). Two 15 nA sinks discharge them. Their difference steps once a cycle in the middle of the precharge, so
that BL minus RBL at the sense edge sweeps from -72 to +72 mV in 80 cycles of 1.8 mV. Each decision is read at
the slave latch, and ``offset_mv`` is the midpoint of BL minus RBL at the clkb fall of the last decision before
the change and of the first after it. ``changes`` counts the decision changes over the sweep and must be 1.

The first version read the decisions at DOUT. In one sample DOUT gave a single-cycle pulse 17 cycles before the
slave latch changed its decision, and the bench printed -14.6 mV for a comparator that tripped at +2.2 mV. The
converter regenerates within one 10 ns step (Converter decisions lost to the time step), so the bench reads
the slave latch instead. A sweep of +-36 mV left 3 of 30 samples at ff_hot without a change; one of them
tripped at +39 mV in a wider sweep, so the sweep is +-72 mV.

A 10 mV source in series with the comparator's RBL input moved the nominal trip at tt by +10.47 and -12.23 mV
(11.35 mV both ways with steps of 0.88 mV). The master tracks the falling lines with a lag, so a static skew
counts about 1.14 times against the difference at the edge.

.. list-table:: Offset sigma, 30 fixed-seed samples
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - Inputs at VDD-0.2 V from 1 kohm (commit 302d238)
     - 6.76 mV
     - 6.29 mV
     - 7.98 mV
   * - Lines precharged and floating (commit a0b1581)
     - 9.98 mV
     - 9.06 mV
     - 13.25 mV

The row offset_sigma (at most 10 mV) holds at every corner. It stands at its limit at tt and is missed at
ff_hot, well above it with one sample tripping at +37.4 mV, and at sf_hot and fs_cold, 10.11 and 10.15 mV
(.ci/run on a clean clone of commit 2b68d2e). With one device pair left mismatched and every other transistor's mismatch taken out (``mult=1e6`` in
scratch copies, 20 samples at tt, the +-36 mV sweep and the two-unit master), the input pair gave 4.65 mV, the
master loads 8.81 mV and the master latch pair 5.52 mV. The pair is near its budget of 4 mV, while the loads and
the latch count about twice their 3.4 and 1.6 mV. In a read the cut switches (xmswn and xmswp, gate clkb at
VDDA) hold the pair's drains at 1.10 V at tt (1.31 V at ff_hot) while its source follows the bitlines, so the
pair has 26 mV of VDS 100 ns into the evaluation and 170 mV at the sense edge. A master gain lowered by that
headroom is the likely reason the output side counts more than on the static bench, but it is not shown. The
comparator is not resized here, because larger loads slowed VBP's wake before (Master pulled through its input
pair while it holds) and the drawn column would have to follow.

Wordline level and the master diode
-----------------------------------

With one group of devices left mismatched at a time (30 samples at tt, scratch copies of commit 302d238),
sigma(VWL) was 1.64 mV from the master diode alone, 0.90 mV from the IREP sink, 0.96 mV from wl_level's pfet
mirror, 0.83 mV from the followers and 0.62 mV from the replica cells, against 2.01 mV for the whole. The
master's threshold moves every copy on VBN, so a larger IREP sink alone could not reach 1.9 mV. Fifteen strings
of two stacked units in the sink gave 2.11 mV, a new draw of the samples because the instance order changed.

The master is now nine of its own units in series strings, three of two and one of three, so that the copies
keep their geometry. Four strings of two left the copies about 7% low (VWL 2.5 mV low at tt). The string of
three brings them to about 3% high, VWL 514.87 against 513.71 mV at tt, 555.53 against 554.02 mV at ss_cold and
461.30 against 460.75 mV at ff_hot. The master's drain is its gate, so the larger master adds no wake kick, and
its gate area is small beside the 9 pF reservoir. sigma(VWL) is 1.36 mV (commit a0b1581).

.. list-table:: Master diode of two units and of nine stacked units, tt
   :header-rows: 1

   * - Figure
     - Two units (302d238)
     - Nine units (a0b1581)
   * - sigma(VWL), 30 samples
     - 2.01 mV
     - 1.36 mV
   * - Wordline loop, worst phase margin
     - 63.15 deg
     - 63.33 deg
   * - Wordline loop, row and margin row settling
     - 818.5 and 792.8 ns
     - 819.2 and 802.7 ns
   * - Wake, VBN off its sleep level at the three wakes
     - 1.744, 0.539 and 0.538%
     - 1.747, 0.559 and 0.544%
   * - Wake, replica swing at the first sense edges
     - 208.9 and 179.2 mV
     - 215.3 and 185.0 mV
   * - Wake, bits, word 0 and signatures wrong
     - 0, 0 and 0
     - 0, 0 and 0

At ff_hot the wake bench put VBN 2.450, 0.789 and 0.771% off its sleep level at the three wakes against 2.443,
0.766 and 0.759% with the two-unit master, and at ss_cold 1.290, 0.416 and 0.400% (1.29% at the first wake in
the sign-off run of commit 05be4e8). The copies' 3% moves the first wake's miss by less than 0.01 point. Every
bit, word 0 and signature was right at both corners. The replica swing at the first sense edges rose with the
bias, to 189.8 and 158.4 mV at ff_hot (186.9 and 156.0 mV before) and 239.4 and 207.6 mV at ss_cold, which
leaves ss_cold further above the stretch range of swing_level.

Three copies and the sign-off's memory
--------------------------------------

A three-copy array (three local bitlines and reference lines a column with their copy switches, drivers with
three outputs and latched copy enables) was drawn and simulated, but it is not in the sign-off. It adds about
1,700 kit transistors to every whole-circuit deck. Each kit transistor carries its own copies of the kit's 48
binned models, about 0.8 MB in ngspice, so a whole-circuit read grew from 1.76 to 3.10 GB of resident memory and
the power deck with the sequencer's gates to 4.51 GB (``signoff sim``, tt and ss_cold). A voted read at ss_cold
on the drawn three-copy column took 15.5 CPU minutes against about 9 for a single-copy read, and read every bit
and the signature right. Eight whole-circuit runs side by side would need about 25 GB of the machine's 24 GB, and
a schematic run of a single and a voted power deck side by side was ended by the kernel's out-of-memory killer
while three other simulations ran. The sign-off with three copies would have to run five or six jobs at once
and would take well over the 120 minutes of a landing (an estimate from those single runs). Until the decks
hold fewer kit transistors, the array keeps one copy, and the sequencer's copy enables drive nothing. The
power bench on the drawn three-copy column at tt (its two decks side by side, 58 minutes) read both reads right
and put the whole IP at 10.78 uA in a single read and 12.55 uA in a voted read, so the voted read would also
miss the 12 uA row until the switched wiring of the columns comes down.

Sign-off with the sequencer's copy modes
----------------------------------------

``.ci/run`` on a clean clone of commit 66ac3c0 with an empty HOME took 85.5 minutes on this eight-thread machine,
with nothing else running. It passed the 144 tests; the column ended SIGNOFF PASS (rows 126 s, layout fault
156 s) and the read path SIGNOFF OPEN with only rows of ``signoff/pending`` open (rows 3421 s, faults 1243 s),
its six planted faults caught. The flow, whose rows come last, now ends the rows' stage, about 57 minutes in.
The stacked master diode moved the figures a little: active current 10.75 uA at tt (10.63 uA before), worst
bitline differential 136.87 mV at ss_cold (132.99 mV), VBN at the first wake 2.45% at ff_hot (2.44%), and
sigma(VWL) 1.357 mV (2.01 mV).

Sign-off time with the offset row at five corners
-------------------------------------------------

With the offset row judged at all five corners the offset bench runs 150 samples instead of 30, and the flow,
whose rows come last in the sign-off's order, started 73 minutes into ``.ci/run`` (clean clone of commit
2b68d2e). Its detailed routing then ran past the bench's 30 minutes, so the four flow rows gave no value. The
router spent about 35 minutes of two threads on 16 met3 spacing faults between the pins on the right edge and the
met3 via pads of the last met4 power strap, which stop 0.5 um short of that edge, one at each VDD rail that a pin
met (``flow/run.sh`` alone, 2346 s). The flow now places no pin on the right edge (``PLACE_PINS_ARGS``): the
router is clean after its fourth pass, and ``flow/run.sh`` alone took 151 s, with setup slack 297.35 ns, hold
slack 0.1157 ns (0.1174 ns before) and no routing violation.

``.ci/run`` on a clean clone of commit 2c961c0 then passed, but took 7209 s, past the 120 minutes of a landing:
12.5 minutes for the build, the tests and the column's configuration, 75.2 minutes for the read path's rows
(the offset bench 150 runs, and the power bench, which the sign-off starts 13.5 minutes in behind the reads and
the wake, 61 CPU minutes) and 30.4 minutes for its faults, where push_ten_copies runs the wordline loop at five
corners, on one or two cores while the others stand idle. ``make test`` now starts the column's configuration
once the read path's rows are judged, so that it runs beside the read path's faults
(``tools/run_signoff.sh``), and prints both outputs when both have ended.

Model offset taken from tt at every corner
------------------------------------------

The model bench took the offset row's figure at tt, 9.98 mV, as sigma_offset at every corner, on the reckoning
that thirty transients of the offset bench would take it past its time. Benches share no results, so the offset
bench's own samples at the other corners could not reach it. Its bit-error rate, margin trip point and
false-flag probability at ff_hot then came from an offset about a quarter too small, and sf_hot and fs_cold
were judged with an offset the bench never gave there.

The model bench now runs ``benches/offset.sp`` itself, with the kit's mismatch on and seeds 1 to 30 in headers
written as the sign-off writes its samples, four samples at a time, each in its own folder on one thread, and
takes their sigma with n - 1. It prints that sigma (``offset_bench_mv``) beside the one it takes (``offset_mv``),
and the row model_offset_at_corner holds their difference to 1%. With the tt figure still taken, that row gave
0.049% at tt and 24.69% at ff_hot (``signoff sim`` of the model bench, commit 4cb4cb8), and the samples' sigma
was 9.9751 mV at tt and 13.251 mV at ff_hot, the offset row's own figures. With the bench's sigma taken (commit
7eee227, five corners) the false-flag probability of a part is 10^-2.53 at ss_cold (it was 10^-2.27 in the
sign-off run of commit 66ac3c0), 10^-2.71 at fs_cold (10^-2.76), 10^-3.38 at ff_hot and 10^-4.09 at sf_hot; the
trip point lies from 0.853 (sf_hot) to 0.869 (ff_hot) of a nominal cell. ss_cold and fs_cold still miss the
budget of 0.1% of parts (``signoff/pending``). The model bench now costs about 16 CPU minutes a corner instead of
2, in the rows and again in the planted fault reference_at_cell_length, which reruns it at five corners.
``.ci/run`` on a clean clone of commit c3cb564 passed in 6879 s (114.7 minutes): the read path's rows took
4992 s, 480 s more than in the run of commit 2c961c0, and its faults 1639 s, still set by push_ten_copies. The
sign-off run gave the same five model figures as the ``signoff sim`` runs.
