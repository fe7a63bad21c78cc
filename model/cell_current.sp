wilrom cell, reference and margin device currents at the wordline level, with the schematic bias, wl_level and drivers
.param vdd=1.8 bitline_drop=0.2 slope_step=5m

* supply, 1 ohm
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1

* master bias, 50 nA with 100 Mohm and 2 pF across it
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p

* enable, boost and both selects through 1 kohm
ven_source en_drive 0 {vdd}
ren en_drive en 1k
vboost_source boost_drive 0 0
rboost boost_drive boost 1k
vsel_source sel_drive 0 {vdd}
rsel sel_drive sel 1k
* the drivers' select latches held open
vrowclk_source rowclk 0 {vdd}
vrowclkb_source rowclkb 0 0

* bias, swing control, wordline level and the drivers of one row and of the margin row, as in the column bench
xbias ibias isw irep vbd en vdda 0 bias
xswing ibias isw en boost vbp vrep vrep vdda 0 swing_ctrl
xlevel ibias irep en vwl push push vdda 0 wl_level
xrow sel rowclk rowclkb en vwl wl vdda 0 wl_driver
xmarginrow sel rowclk rowclkb en vwl mwl vdda 0 wl_driver
cwirewl wl 0 100f
cwiremwl mwl 0 100f

* drains held 0.2 V below vdda, about the mean bitline level over evaluation
vdrain_source drain_in 0 {vdd-bitline_drop}
rdrain drain_in drain 1k

* a cell, a reference device and the margin device, sized as in cells/rom_column.spice
vcell_sense drain cell_drain 0
xcell cell_drain wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref_sense drain ref_drain 0
xref ref_drain wl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmargin_sense drain margin_drain 0
xmargin margin_drain mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06

* a second cell with its gate a few mV above the wordline, for the current's slope
eslope wl_up slope_base wl 0 1
vslope slope_base 0 {slope_step}
vslope_sense drain slope_drain 0
xslope slope_drain wl_up 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let cell_na = i(vcell_sense) * 1e9
let ref_na = i(vref_sense) * 1e9
let margin_na = i(vmargin_sense) * 1e9
let wordline_mv = v(wl) * 1000
let ibias_share_pct = v(ibias) / 100e6 / 50e-9 * 100
* d ln(I) / dV of the cell, per volt
let cell_slope = ln(i(vslope_sense) / i(vcell_sense)) / (v(wl_up) - v(wl))
print cell_na ref_na margin_na wordline_mv ibias_share_pct cell_slope
.endc
.end
