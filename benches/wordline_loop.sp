wilrom wordline level boost loop gain, loop broken between the sense diode and the push mirror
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

* bias, swing control and the wordline level
xbias ibias isw irep vbd en vdda 0 bias
xswing ibias isw en boost vbp vrep vrep vdda 0 swing_ctrl
xlevel ibias irep en vwl sense push vdda 0 wl_level
cwirevbp vbp 0 40f
cwirevbd vbd 0 80f

* break: vinject carries the voltage, iinject the current
vinject join sense dc 0 ac 0
vprobe join push dc 0
iinject 0 join dc 0 ac 0

* rail, through an ammeter so that a fresh row's charge current can be read
vmeter vwl rail dc 0
cwirevwl rail 0 40f
iload rail 0 dc 0

* selects through 1 kohm with 5 ns edges: row 0 at 0.2 us, then row 1 with the margin row at 1.4 us.
* op and ac use the dc values, which the control section sets for each state.
vsel0_source sel0_drive 0 dc 0 pwl(0 0 0.2u 0 0.205u {vdd} 1.2u {vdd} 1.205u 0)
rsel0 sel0_drive sel0 1k
vsel1_source sel1_drive 0 dc 0 pwl(0 0 1.4u 0 1.405u {vdd})
rsel1 sel1_drive sel1 1k
vmargin_source margin_drive 0 dc 0 pwl(0 0 1.4u 0 1.405u {vdd})
rmargin margin_drive margin 1k
vidle_source idle_drive 0 0
ridle idle_drive idle 1k

* row clock, drivers and wordlines. The clock is held high below, so every latch is open and each row
* follows its select as it does in the half cycle where a fresh row charges.
xrowclock clk en rowclk rowclkb vdda 0 row_clock
cwirerowclk rowclk 0 5f
cwirerowclkb rowclkb 0 5f
xrow0 sel0 rowclk rowclkb en rail wl0 vdda 0 wl_driver
xrow1 sel1 rowclk rowclkb en rail wl1 vdda 0 wl_driver
xrow2 idle rowclk rowclkb en rail wl2 vdda 0 wl_driver
xrow3 idle rowclk rowclkb en rail wl3 vdda 0 wl_driver
xrow4 idle rowclk rowclkb en rail wl4 vdda 0 wl_driver
xrow5 idle rowclk rowclkb en rail wl5 vdda 0 wl_driver
xrow6 idle rowclk rowclkb en rail wl6 vdda 0 wl_driver
xrow7 idle rowclk rowclkb en rail wl7 vdda 0 wl_driver
xrow8 idle rowclk rowclkb en rail wl8 vdda 0 wl_driver
xrow9 idle rowclk rowclkb en rail wl9 vdda 0 wl_driver
xrow10 idle rowclk rowclkb en rail wl10 vdda 0 wl_driver
xrow11 idle rowclk rowclkb en rail wl11 vdda 0 wl_driver
xrow12 idle rowclk rowclkb en rail wl12 vdda 0 wl_driver
xrow13 idle rowclk rowclkb en rail wl13 vdda 0 wl_driver
xrow14 idle rowclk rowclkb en rail wl14 vdda 0 wl_driver
xrow15 idle rowclk rowclkb en rail wl15 vdda 0 wl_driver
xmarginrow margin rowclk rowclkb en rail mwl vdda 0 wl_driver
* wire estimate of each wordline between the columns, as tools/write_core.py writes it in rom_core
cwirewl0 wl0 0 100f
cwirewl1 wl1 0 100f
cwirewl2 wl2 0 100f
cwirewl3 wl3 0 100f
cwirewl4 wl4 0 100f
cwirewl5 wl5 0 100f
cwirewl6 wl6 0 100f
cwirewl7 wl7 0 100f
cwirewl8 wl8 0 100f
cwirewl9 wl9 0 100f
cwirewl10 wl10 0 100f
cwirewl11 wl11 0 100f
cwirewl12 wl12 0 100f
cwirewl13 wl13 0 100f
cwirewl14 wl14 0 100f
cwirewl15 wl15 0 100f
cwiremwl mwl 0 100f

* sixteen columns, every cell programmed, so each row carries its most cell current.
* the clock is held high: the precharge half, in which a fresh row charges.
vclk_source clk_drive 0 {vdd}
rclk clk_drive clk 1k
xcol0 bl0 rbl0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout0 vdda 0 rom_column
xcol1 bl1 rbl1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout1 vdda 0 rom_column
xcol2 bl2 rbl2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout2 vdda 0 rom_column
xcol3 bl3 rbl3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout3 vdda 0 rom_column
xcol4 bl4 rbl4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout4 vdda 0 rom_column
xcol5 bl5 rbl5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout5 vdda 0 rom_column
xcol6 bl6 rbl6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout6 vdda 0 rom_column
xcol7 bl7 rbl7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout7 vdda 0 rom_column
xcol8 bl8 rbl8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout8 vdda 0 rom_column
xcol9 bl9 rbl9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout9 vdda 0 rom_column
xcol10 bl10 rbl10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout10 vdda 0 rom_column
xcol11 bl11 rbl11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout11 vdda 0 rom_column
xcol12 bl12 rbl12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout12 vdda 0 rom_column
xcol13 bl13 rbl13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout13 vdda 0 rom_column
xcol14 bl14 rbl14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout14 vdda 0 rom_column
xcol15 bl15 rbl15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd dout15 vdda 0 rom_column

* KLU: the same level, settling and phase margins as the default solver at tt, at 0.84 of the CPU time
.option klu

.control
set num_threads=1
save v(rail) v(vdda_in) v(sense) v(push) i(vmeter) i(vinject) i(vprobe)

* a fresh row: charge current, and the last time the rail is outside 1% of its level
tran 1n 2.4u 0 1n
meas tran row_charge_peak max i(vmeter) from=0.2u to=1.19u
meas tran margin_charge_peak max i(vmeter) from=1.4u to=2.39u
meas tran row_level find v(rail) at=1.19u
meas tran margin_level find v(rail) at=2.39u
let row_error = abs(v(rail) - row_level) / row_level
let margin_error = abs(v(rail) - margin_level) / margin_level
meas tran row_settled when row_error=0.01 cross=last from=0.2u to=1.19u
meas tran margin_settled when margin_error=0.01 cross=last from=1.4u to=2.39u
let row_settle_ns = (row_settled - 0.2u) * 1e9
let margin_settle_ns = (margin_settled - 1.4u) * 1e9
let row_charge_na = row_charge_peak * 1e9
let margin_charge_na = margin_charge_peak * 1e9
let wordline_mv = row_level * 1000
echo "wordline_mv = $&wordline_mv"
echo "row_settle_ns = $&row_settle_ns"
echo "margin_settle_ns = $&margin_settle_ns"
echo "row_charge_na = $&row_charge_na"
echo "margin_charge_na = $&margin_charge_na"
set tran_plot = $curplot
setplot const
let supply = {$tran_plot}.v(vdda_in)[0]
let row_charge_peak = {$tran_plot}.row_charge_peak
let margin_charge_peak = {$tran_plot}.margin_charge_peak

* states: no row; row 0; row 0 with the margin row. A selected row is also loaded by a dc current
* from a small share of its charge peak up to all of it, the loop's operating points while it charges.
let shares = vector(10)
let shares[0] = 0
let shares[1] = 1e-4
let shares[2] = 3e-4
let shares[3] = 1e-3
let shares[4] = 3e-3
let shares[5] = 0.01
let shares[6] = 0.03
let shares[7] = 0.1
let shares[8] = 0.3
let shares[9] = 1
let state = 0
while state lt 21
  let rows = 0
  let load = 0
  if state gt 0
    let rows = 1 + floor((state - 1) / 10)
    let share = shares[state - 1 - 10 * (rows - 1)]
    let load = share * row_charge_peak
    if rows gt 1
      let load = share * margin_charge_peak
    end
  end
  let row_select = supply * (rows gt 0)
  let margin_select = supply * (rows gt 1)
  alter vsel0_source dc = row_select
  alter vmargin_source dc = margin_select
  alter iload dc = load

  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 20 1k 300meg
  set voltage_plot = $curplot
  let voltage_ratio = -v(sense) / v(push)
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 20 1k 300meg
  let current_ratio = i(vinject) / i(vprobe)
  let loop_gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  meas ac dc_gain_db find gain_db at=1k
  let load_na = load * 1e9
  echo "selected_rows = $&rows"
  echo "load_na = $&load_na"

  * a loop gain under 0 dB at every frequency has no crossover and no phase margin to print
  let peak_gain_db = vecmax(gain_db)
  if peak_gain_db lt 0
    echo "peak_gain_db = $&peak_gain_db"
  else
    meas ac crossover_hz when gain_db=0 fall=last
    meas ac phase_at_crossover find phase_deg when gain_db=0 fall=last
    let phase_margin_deg = 180 + phase_at_crossover
    echo "phase_margin_deg = $&phase_margin_deg"
  end
  let state = state + 1
end
.endc
.end
