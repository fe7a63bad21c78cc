.subckt rom_column bl rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 clk en vbn vbp vbd dout vdda vss
* cells, programmed by the source contact to vss
xcell0 bl wl0 s0 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 6 um2 for 5% current matching in weak inversion
xcell1 bl wl1 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell2 bl wl2 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell3 bl wl3 s3 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell4 bl wl4 s4 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell5 bl wl5 s5 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell6 bl wl6 s6 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell7 bl wl7 s7 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell8 bl wl8 s8 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell9 bl wl9 s9 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell10 bl wl10 s10 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell11 bl wl11 s11 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell12 bl wl12 s12 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell13 bl wl13 s13 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell14 bl wl14 s14 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell15 bl wl15 s15 vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, one device per row
xref0 rbl wl0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ half a cell by length, 13.2 centres the ratio over the corners; one device, so no inner node to kick
xref1 rbl wl1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2 rbl wl2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref3 rbl wl3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref4 rbl wl4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref5 rbl wl5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref6 rbl wl6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref7 rbl wl7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref8 rbl wl8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref9 rbl wl9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref10 rbl wl10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref11 rbl wl11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref12 rbl wl12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref13 rbl wl13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref14 rbl wl14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref15 rbl wl15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* margin device
xmar rbl mwl vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06    $ a quarter cell; the kit's models stop at l=20.2, so the width is trimmed

* End dummies, every terminal on vss. Each device column ends in a dummy of its own size at both ends,
* because in weak inversion a few mV of systematic threshold shift on an end device moves the reference
* to cell ratio by several percent and the margin read keeps only a quarter of a cell.
xdummycell0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummycell1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummyref0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummyref1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummymar0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xdummymar1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06

* clock gated by en
xclkbp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ half length, half the load on clk; clkb rests at vdda in sleep, so nothing leaks here
xclkbpen clkb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkbn clkb clk clkbm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkbnen clkbm en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ long, it holds off clkb in sleep
xclkip clki clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ long, it holds off 1.8 V in sleep
xclkin clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge gate, released at once and pulled on after a starved ramp
xrampon rampsrc clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xramp0 ramp vbd rampsrc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ two copies of the vbd diode, 50 nA; precharge starts about 35 ns after the edge at tt
xramp1 ramp vbd rampsrc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrampreset ramp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ short, little charge pushes ramp below vss
xpchup pchb clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ short, so little channel charge kicks pchb above vdda
xpchdn pchb ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge and sleep clamps
xprebl bl pchb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ a slow gate is harmless here, no complementary stage
xprerbl rbl pchb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclampbl bl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ bitlines rest at vss in sleep, so no cell leaks
xclamprbl rbl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense and convert
xsense rbl bl clki clkb vbn vbp en qp qn vdda vss sense_comparator
xconvert qp qn clkb en dout vdda vss stscl_to_cmos
.ends
