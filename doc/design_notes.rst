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
5 ns, so the precharge began while the master latch was still deciding (column bench at tt). The starving
device now sits on top of the stack, where it shares no charge, and the pull-up is a short device, so less
channel charge kicks the node above vdda when the clock rises. Precharge starts about 75 ns after the edge.

Stale words from a slow slave latch
-----------------------------------

In the first whole-circuit read at tt, word 15 came out as a copy of word 14 (16 bits wrong). The slave latch,
with 2 um2 pairs, reached only 80 mV of its swing by the falling edge, where the converter makes its decision,
and the converter kept its previous value. The slave pairs are now 0.5 um2 and the master's latch pair 1 um2.
The slave now crosses within 200 ns of the rising edge and reaches 170 mV by the falling edge.
