.subckt swing_ctrl vbn isw en boost vbp vrep vfb vdda vss
* swing reference, vdda - ISW x R
xr0 vdda r1 vss sky130_fd_pr__res_high_po w=0.35 l=500    $ 8 x 500 um, about 4 Mohm at 50 nA
xr1 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=500
xr2 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=500
xr3 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=500
xr4 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=500
xr5 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=500
xr6 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=500
xr7 r7 isw vss sky130_fd_pr__res_high_po w=0.35 l=500

* replica gate, on side only
xrepload0 vrep vbp vdda vrep sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same load as every gate. eight in parallel lower the replica's output resistance, worth 6 deg of boosted phase margin
xrepload1 vrep vbp vdda vrep sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepload2 vrep vbp vdda vrep sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepload3 vrep vbp vdda vrep sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepload4 vrep vbp vdda vrep sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepload5 vrep vbp vdda vrep sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepload6 vrep vbp vdda vrep sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepload7 vrep vbp vdda vrep sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepcut vrep en reptail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreptail0 reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreptail1 reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreptail2 reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreptail3 reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreptail4 reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreptail5 reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreptail6 reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreptail7 reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier tail
xtail tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailcut tail en tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
xinref n1 isw tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinfb n2 vfb tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost pair and its tail
* the boost current has a pair of its own in strong inversion. on the main pair it raised the gain-bandwidth
* 25 times and left 12 deg of phase margin. this pair adds about 8 times the normal gm for 80 times the current.
xboost0 boost_tail boost boost1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ three l=8 in series, about 2 uA; off vbn, whose mirrors a large boost gate pulled by 50 mV
xboost1 boost1 boost boost2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ l=20 fails the operating point at ss
xboost2 boost2 boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xboostref n1 isw boost_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ l=16 settled VBP only 3.0 us after EN at ss_cold
xboostfb n2 vfb boost_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirrors to the output
xp1 n1 n1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ lvt, a 0.9 V diode leaves the pair no headroom at 1.62 V
xp2 n2 n2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 n3 n1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 vbp n2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 vbp n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sleep park at vdda
xpark vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ parked at vss the loads' gates hold 3 pF and the wake takes 10 us
.ends
