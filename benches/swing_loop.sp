wilrom swing controller loop gain with BOOST low and high, loop broken at the replica output by voltage and current injection
.param vdd=1.8 boost_level=0

* supply and master bias
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p
ven_source en_drive 0 {vdd}
ren en_drive en 1k
vboost_source boost_drive 0 {boost_level * vdd}
rboost boost_drive boost 1k

* controller and its load, the loads of 16 comparators
xbias ibias isw irep vbd en vdda 0 bias
xswing ibias isw en boost vbp vrep vfb vdda 0 swing_ctrl
cwirevbp vbp 0 40f
vclk clk_in 0 0
vclkb clkb_in 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 {vdd-0.2}
xload0 high low clk_in clkb_in ibias vbp en q0 qb0 vdda 0 sense_comparator
xload1 high low clk_in clkb_in ibias vbp en q1 qb1 vdda 0 sense_comparator
xload2 high low clk_in clkb_in ibias vbp en q2 qb2 vdda 0 sense_comparator
xload3 high low clk_in clkb_in ibias vbp en q3 qb3 vdda 0 sense_comparator
xload4 high low clk_in clkb_in ibias vbp en q4 qb4 vdda 0 sense_comparator
xload5 high low clk_in clkb_in ibias vbp en q5 qb5 vdda 0 sense_comparator
xload6 high low clk_in clkb_in ibias vbp en q6 qb6 vdda 0 sense_comparator
xload7 high low clk_in clkb_in ibias vbp en q7 qb7 vdda 0 sense_comparator
xload8 high low clk_in clkb_in ibias vbp en q8 qb8 vdda 0 sense_comparator
xload9 high low clk_in clkb_in ibias vbp en q9 qb9 vdda 0 sense_comparator
xload10 high low clk_in clkb_in ibias vbp en q10 qb10 vdda 0 sense_comparator
xload11 high low clk_in clkb_in ibias vbp en q11 qb11 vdda 0 sense_comparator
xload12 high low clk_in clkb_in ibias vbp en q12 qb12 vdda 0 sense_comparator
xload13 high low clk_in clkb_in ibias vbp en q13 qb13 vdda 0 sense_comparator
xload14 high low clk_in clkb_in ibias vbp en q14 qb14 vdda 0 sense_comparator
xload15 high low clk_in clkb_in ibias vbp en q15 qb15 vdda 0 sense_comparator

* break: vinject carries the voltage, iinject the current
vinject join vrep dc 0 ac 1
vsense join vfb dc 0
iinject 0 join dc 0 ac 0

.control
set num_threads=1

* boost low, then high
let state = 0
while state lt 2
  if state gt 0
    alterparam boost_level = 1
    reset
  end
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 20 100 100meg
  set voltage_plot = $curplot
  let voltage_ratio = -v(vrep) / v(vfb)
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 20 100 100meg
  let current_ratio = i(vinject) / i(vsense)
  let loop_gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  meas ac dc_gain_db find gain_db at=100
  meas ac crossover_hz when gain_db=0 fall=last
  meas ac phase_at_crossover find phase_deg when gain_db=0 fall=last
  let phase_margin_deg = 180 + phase_at_crossover
  echo "boost = $&state"
  echo "crossover_hz = $&crossover_hz"
  echo "phase_margin_deg = $&phase_margin_deg"
  let state = state + 1
end
.endc
.end
