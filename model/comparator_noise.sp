wilrom sense comparator noise in its tracking state, referred to the input, with the schematic bias and swing control
.param vdd=1.8 bitline_drop=0.2

* supply, 1 ohm
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1

* master bias, 50 nA with 100 Mohm and 2 pF across it
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p

* enable high, boost low, clock low through 1 kohm: the master tracks while clk is low and clkb high
ven_source en_drive 0 {vdd}
ren en_drive en 1k
vboost_source boost_drive 0 0
rboost boost_drive boost 1k
vclk_source clk_drive 0 0
rclk clk_drive clk 1k
vclkb_source clkb_drive 0 {vdd}
rclkb clkb_drive clkb 1k

xbias ibias isw irep vbd en vdda 0 bias
xswing ibias isw en boost vbp vrep vrep vdda 0 swing_ctrl
cwirevbp vbp 0 40f

* both inputs at the bitline level through 1 kohm, the noise input on inp
vcommon_source common 0 {vdd-bitline_drop}
vinp_source inp_drive common dc 0 ac 1
rinp inp_drive inp 1k
rinn common inn 1k

* comparator, with the converter as its load
xsense inp inn clk clkb ibias vbp en qp qn vdda 0 sense_comparator
xconvert qp qn clkb en dout vdda 0 stscl_to_cmos

.control
set num_threads=1
* from 1 Hz, so that the input pair's flicker noise counts over many reads
noise v(xsense.mp, xsense.mn) vinp_source dec 20 1 10g
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
* onoise_total is the output rms over the sweep; over the gain at the low end it is referred to the input
let noise_uv = noise2.onoise_total / gain * 1e6
let master_gain = gain
print noise_uv master_gain
display
.endc
.end
