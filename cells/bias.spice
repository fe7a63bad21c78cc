.subckt bias ibias isw irep vbd en vdda vss
* master diode, stacked units carry IBIAS
* its threshold mismatch moves every copy on vbn, and the two units it had gave vwl 1.6 mV of sigma. nine
* units in series strings keep the copies' geometry, and the string of three takes back the stacks' extra
* current, so the copies run about 3% above the two-unit master's.
xmaster0 ibias ibias master0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ l=4 keeps the copies within 2% over the drain range
xmaster1 master0_1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster2 ibias ibias master1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster3 master1_1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster4 ibias ibias master2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster5 master2_1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster6 ibias ibias master3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster7 master3_1 ibias master3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster8 master3_2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* swing reference sink, two units
xsw0 swtail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 swtail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswcut isw en swtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ l=0.5 for leakage at ff_hot

* wordline level sink, eight units
xrep0 reptail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep1 reptail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep2 reptail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep3 reptail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep4 reptail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep5 reptail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep6 reptail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep7 reptail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepcut irep en reptail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge timing bias, pfet diodes of their own
xdeltail0 deltail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 100 nA, so vbd settles within 1.5 us of wake
xdeltail1 deltail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeltail2 deltail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeltail3 deltail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelcut vbd en deltail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdeldiode0 vbd vbd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ the precharge ramps kick this node, not vbn
xdeldiode1 vbd vbd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdeldiode2 vbd vbd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdeldiode3 vbd vbd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wake charge balance on vbn
* every tail and mirror unit on vbn takes gate charge from it as its drain rises at wake and gives it back as
* the drain falls at sleep, 10 mV up and 13 mV down at tt, and vbn recovers only with the master diode's
* 3 us time constant. this device has its source and drain on the inverted enable, so its channel takes and
* gives back about the same charge the other way round. 80 um2 balanced the array's kick at tt, ss_cold and
* ff_hot to within 0.8% of vbn.
xbalancep enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbalancen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbalance enb ibias enb vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vbn reservoir, mim over the bias block; it divides what is left of the kick by about three
xreservoir0 ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreservoir1 ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreservoir2 ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreservoir3 ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreservoir4 ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
