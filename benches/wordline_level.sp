wilrom wordline level at rest with the bias it runs from, for mismatch samples
.param vdd=1.8

* supply and master bias
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p
ven_source en_drive 0 {vdd}
ren en_drive en 1k
vboost_source boost_drive 0 0
rboost boost_drive boost 1k

* bias, swing control and the wordline level, sense and push joined as in rom_core
xbias ibias isw irep vbd en vdda 0 bias
xswing ibias isw en boost vbp vrep vrep vdda 0 swing_ctrl
xlevel ibias irep en vwl sense sense vdda 0 wl_level
cwirevbp vbp 0 40f
cwirevbd vbd 0 80f

* rail and its seventeen drivers, every select low. The clock is held high, so every latch is open and the
* operating point finds each row at rest rather than either state of a closed latch.
vclk_source clk_drive 0 {vdd}
rclk clk_drive clk 1k
xrowclock clk en rowclk rowclkb vdda 0 row_clock
cwirevwl vwl 0 40f
vidle_source idle_drive 0 0
ridle idle_drive idle 1k
xdriver0 idle rowclk rowclkb en vwl wl0 vdda 0 wl_driver
xdriver1 idle rowclk rowclkb en vwl wl1 vdda 0 wl_driver
xdriver2 idle rowclk rowclkb en vwl wl2 vdda 0 wl_driver
xdriver3 idle rowclk rowclkb en vwl wl3 vdda 0 wl_driver
xdriver4 idle rowclk rowclkb en vwl wl4 vdda 0 wl_driver
xdriver5 idle rowclk rowclkb en vwl wl5 vdda 0 wl_driver
xdriver6 idle rowclk rowclkb en vwl wl6 vdda 0 wl_driver
xdriver7 idle rowclk rowclkb en vwl wl7 vdda 0 wl_driver
xdriver8 idle rowclk rowclkb en vwl wl8 vdda 0 wl_driver
xdriver9 idle rowclk rowclkb en vwl wl9 vdda 0 wl_driver
xdriver10 idle rowclk rowclkb en vwl wl10 vdda 0 wl_driver
xdriver11 idle rowclk rowclkb en vwl wl11 vdda 0 wl_driver
xdriver12 idle rowclk rowclkb en vwl wl12 vdda 0 wl_driver
xdriver13 idle rowclk rowclkb en vwl wl13 vdda 0 wl_driver
xdriver14 idle rowclk rowclkb en vwl wl14 vdda 0 wl_driver
xdriver15 idle rowclk rowclkb en vwl wl15 vdda 0 wl_driver
xdriver16 idle rowclk rowclkb en vwl mwl vdda 0 wl_driver

.control
set num_threads=1
op
let wordline_mv = v(vwl) * 1000
let replica_mv = v(xlevel.replica) * 1000
echo "wordline_mv = $&wordline_mv"
echo "replica_mv = $&replica_mv"
.endc
.end
