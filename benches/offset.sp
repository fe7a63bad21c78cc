wilrom comparator input offset, bitlines precharged and discharged as in a read, their difference stepped through the trip point
.param vdd=1.8 period=1u sweep_start=8.25u steps=80 i_common=15n i_span=10.8n c_line=26.7f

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
cwirevbd vbd 0 80f

* clock through 1 kohm and a boundary cell, as the column bench drives it
vclk_source clk_drive 0 pulse(0 {vdd} 0 5n 5n 495n {period})
rclk clk_drive clk_pin 1k
xbufclk clk_pin 0 0 vdda vdda clk sky130_fd_sc_hd__buf_1
cwireclk clk 0 60f

* the column's clock gate, enable inverter and precharge gate chain
xclkbp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkbpen clkb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkbn clkb clk clkbm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkbnen clkbm en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkip clki clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkin clki clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbn enb en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrampon rampsrc clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xramp0 ramp vbd rampsrc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xramp1 ramp vbd rampsrc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrampreset ramp clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpchup pchb clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpchdn pchb ramp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bitline pair, precharged and clamped by the column's own devices
xprebl bl pchb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprerbl rbl pchb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclampbl bl enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamprbl rbl enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbl bl 0 {c_line}    $ with the devices on it, 34 fF a line at tt
crbl rbl 0 {c_line}

* cell and reference currents. their difference steps by i_span/steps in the middle of each precharge, from
* BL falling faster to RBL falling faster, so each evaluation starts from a held line.
.func excess(t) = i_span * (min(max(floor((t - sweep_start) / period), 0), steps) / steps - 0.5)
bcell bl 0 i = i_common - excess(time) / 2
bref rbl 0 i = i_common + excess(time) / 2

* comparator as the column connects it, converter and the boundary cell it drives
xsense rbl bl clki clkb ibias vbp en qp qn vdda 0 sense_comparator
xconvert qp qn clkb en dout vdda 0 stscl_to_cmos
xload dout 0 0 vdda vdda dout_pad sky130_fd_sc_hd__buf_1

.csparam vdd={vdd} period={period} sweep_start={sweep_start} steps={steps}
.option klu

.control
set num_threads=1
save v(qp) v(qn) v(dout) v(bl) v(rbl) v(clkb)
tran 10n 90u 0 10n
let half = vdd / 2
let line_difference = v(bl) - v(rbl)
let slave_difference = v(qp) - v(qn)

* each decision is read at the slave latch 0.4 us after the edge, while it tracks the master. the converter
* after it regenerates within one 10 ns step and can settle either way, so DOUT is not read here.
let cycle = 0
let changes = 0
while cycle <= steps
  let search_from = sweep_start + (cycle + 0.5) * period
  meas tran decision_time when v(clkb)=$&half fall=1 td=$&search_from
  meas tran line_v find line_difference at=$&decision_time
  let read_at = decision_time + 0.4 * period
  meas tran slave_v find slave_difference at=$&read_at
  let decision = slave_v gt 0
  if cycle gt 0
    if decision ne previous
      let changes = changes + 1
      if changes eq 1
        let last_v = previous_line
        let first_v = line_v
      end
    end
  end
  let previous = decision
  let previous_line = line_v
  let cycle = cycle + 1
end

let offset_mv = 500 * (first_v + last_v)
let step_mv = 1000 * abs(first_v - last_v)
print offset_mv step_mv changes
.endc
.end
