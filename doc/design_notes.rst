Design notes
============

Failures met while the read path was designed, each with its cause and the fix taken. Runs are named by bench
and corner, as ``signoff sim signoff/wilrom.toml BENCH --corner tt`` runs them.

Swing controller slow to wake
-----------------------------

The first cut parked VBP at vss in sleep. At wake the 64 STSCL loads were in strong inversion and held about
3 pF of gate capacitance, so the amplifier with 225 nA of boost current moved VBP by only 0.06 V/us and the
first words were read with VBP still near 0.3 V (column bench at tt). VBP now parks at vdda, where the loads are
off and their gates are small, and BOOST adds current to the amplifier tail. VBP settles within 1.3 us of EN at tt.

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
and in a transient of the same circuit at tt the rail overshot its level by 16 mV before it sagged by 11 mV. The push now copies
four times the excess, about 12 dB of loop gain. The worst phase margin over the bench's 21 states is then 57 to
64 deg at the five corners (wordline_loop at each corner, run one corner at a time). The rail settles to within
1% of its level 198 to 292 ns after a row is selected. With the margin row selected as well it takes 291 to
402 ns, because the margin row's four-device stacks also kick their middle nodes. Both settle before the
evaluation half of the cycle begins, 500 ns after the row is selected.

Swing loop bench blind to BOOST
-------------------------------

The swing_loop bench ties the BOOST port of ``swing_ctrl`` to vss, and its own BOOST source drives a node that
nothing else uses, so the bench measures the unboosted loop only. With the port driven high in a scratch copy of
the bench the loop has 12.5 deg of phase margin at tt (swing_loop, ``signoff sim`` at tt), against 82 deg with
BOOST low. The loop runs boosted for the first microseconds of every wake. This is not mended yet and stands in
``signoff/pending``.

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

Run times
---------

One run of each bench at tt, on one thread of this machine (CPU time):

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
     - about 5 min
     - 16 columns with their drivers and bias, a 2.4 us transient and 21 pairs of AC sweeps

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
