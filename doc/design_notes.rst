Design notes
============

Failures met while the read path was designed, each with its cause and the fix taken. Runs are named by bench
and corner, as ``signoff sim signoff/wilrom.toml BENCH --corner tt`` runs them.

Swing controller slow to wake
-----------------------------

The first cut parked VBP at vss in sleep. At wake the 64 STSCL loads were in strong inversion and held about
3 pF of gate capacitance, so the amplifier with 225 nA of boost current moved VBP by only 0.06 V/us and the
first words were read with VBP still near 0.3 V (column bench at tt). VBP now parks at vdda, where the loads are
off and their gates are small, and BOOST adds 1 uA to the amplifier tail. VBP settles within 1.3 us of EN at tt.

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
ripple on VBN fell to 1.6 mV and the checkerboard read clean. Two w=1 pfets carry the ramp current because a
single w=2 pfet of this kit carries hardly more than one of w=1 at this bias.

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

Sleep leakage of the wordline boost
-----------------------------------

The boost pfets first had l=0.15 and leaked 2 nA each at ff_hot, 31 nA in all. They are l=0.35. After EN fell
the boost node, clamped to vdda, also leaked back through the current-source pfets into the shared supply
switch of the mirror, so the follower load has a sleep switch of its own. wl_level and 17 drivers then draw
0.18 nA at ff_hot in sleep.
