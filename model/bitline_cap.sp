wilrom bitline and reference bitline capacitance of the column at its evaluation bias, by .ac admittance
.param vdd=1.8 bitline_drop=0.2 probe_frequency=1meg

* supply, 1 ohm
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1

* master bias, 50 nA with 100 Mohm and 2 pF across it
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p

* enable and row 0 high, boost and clock low through 1 kohm: precharge off, master tracking
ven_source en_drive 0 {vdd}
ren en_drive en 1k
vboost_source boost_drive 0 0
rboost boost_drive boost 1k
vclk_source clk_drive 0 0
rclk clk_drive clk 1k
vsel_source sel_drive 0 {vdd}
rsel sel_drive sel 1k
* the drivers' select latches held open
vrowclk_source rowclk 0 {vdd}
vrowclkb_source rowclkb 0 0

xbias ibias isw irep vbd en vdda 0 bias
xswing ibias isw en boost vbp vrep vrep vdda 0 swing_ctrl
xlevel ibias irep en vwl push push vdda 0 wl_level
xrow sel rowclk rowclkb en vwl wl0 vdda 0 wl_driver
cwirewl0 wl0 0 100f
cwirevbp vbp 0 40f

* both bitlines held 0.2 V below vdda through 1 kohm; each in turn carries the probe
vbl_source bl_drive 0 dc {vdd-bitline_drop} ac 1
rbl bl_drive bl 1k
vrbl_source rbl_drive 0 dc {vdd-bitline_drop} ac 0
rrbl rbl_drive rbl 1k

* the column, every cell programmed, row 0 on
xcolumn bl rbl wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout vdda 0 rom_column

.control
set num_threads=1
ac lin 1 1meg 1meg
let bitline_ff = imag(-i(vbl_source) / v(bl)) / (2 * pi * 1e6) * 1e15
alter @vbl_source[acmag] = 0
alter @vrbl_source[acmag] = 1
ac lin 1 1meg 1meg
let reference_ff = imag(-i(vrbl_source) / v(rbl)) / (2 * pi * 1e6) * 1e15
let bitline_ff = ac1.bitline_ff
print bitline_ff reference_ff
.endc
.end
