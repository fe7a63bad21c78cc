wilrom comparator input offset, input difference ramped through the trip point, read at the latch output
.param vdd=1.8 ramp_start=8u ramp_span=60u ramp_from=-30m ramp_to=30m

* supply, master bias and swing control
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p
ven en_drive 0 pwl(0 0 0.2u 0 0.205u {vdd})
ren en_drive en 1k
vboost boost_drive 0 pwl(0 0 0.2u 0 0.205u {vdd} 2.2u {vdd} 2.205u 0)
rboost boost_drive boost 1k
xbias ibias isw irep vbd en vdda 0 bias
xswing ibias isw en boost vbp vrep vrep vdda 0 swing_ctrl
cwirevbp vbp 0 40f

* clock through 1 kohm into the column's clock inverters, here kit cells
vclk_source clk_drive 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_drive clk_pin 1k
xclkb clk_pin 0 0 vdda vdda clkb sky130_fd_sc_hd__inv_1
xclki clkb 0 0 vdda vdda clki sky130_fd_sc_hd__inv_1

* bitline pair around vdda - 0.2 V, difference ramped
vcommon common 0 {vdd-0.2}
vdiff_p inp_drive common pwl(0 {ramp_from/2} {ramp_start} {ramp_from/2} {ramp_start+ramp_span} {ramp_to/2})
vdiff_n common inn_drive pwl(0 {ramp_from/2} {ramp_start} {ramp_from/2} {ramp_start+ramp_span} {ramp_to/2})
rinp inp_drive inp 1k
rinn inn_drive inn 1k
cinp inp 0 20f
cinn inn 0 20f

* comparator, converter and the boundary cell it drives
xsense inp inn clki clkb ibias vbp en qp qn vdda 0 sense_comparator
xconvert qp qn clkb en dout vdda 0 stscl_to_cmos
xload dout 0 0 vdda vdda dout_pad sky130_fd_sc_hd__buf_1

* KLU and a 10 ns step limit: the trip is read at the slave latch, and three samples gave the same offset as
* with 2 ns at a third of the CPU time (design notes, Sign-off time)
.option klu

.control
set num_threads=1
save v(dout) v(inp) v(inn) v(qp) v(qn)
tran 10n 70u 0 10n
let slave_difference = v(qp) - v(qn)
meas tran trip when slave_difference=0 rise=last
let decision = floor(trip * 1e6) * 1e-6 - 2e-9
let input_difference = v(inp) - v(inn)
meas tran offset_v find input_difference at=$&decision
let offset_mv = offset_v * 1000
print offset_mv
.endc
.end
