.subckt wl_driver sel vwl wl vdda vss

* skewed inverter
* a strong nfet keeps the trip point at 0.6 to 0.8 v. on a falling sel the pass gate, its source at vwl,
* is off before the pull-down grabs; on a rising sel the two overlap for under 1 fc.
xinvp hold sel vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn hold sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l 0.5 for sleep leakage

* pass and pull-down
xpass vwl sel wl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull wl hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wl_driver
