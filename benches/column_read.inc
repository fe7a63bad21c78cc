* supplies, 1 ohm each
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1
vddd_source vddd_in 0 {vddd}
rvddd vddd_in vddd 1

* master bias from the bench, 50 nA with 100 Mohm and 2 pF across it, as in whole_circuit.inc
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p

* clock, enable, boost and margin through 1 kohm with 5 ns edges into boundary cells on vddd.
* EN rises 30 ns before a CLK rising edge; BOOST falls and row k is selected at the edge at 4 + k us,
* as wilrom_seq does; row k is sensed at the edge at 5 + k us and its DOUT is read before 5.9 + k us
vclk_source clk_drive 0 pulse(0 {vddd} 0 5n 5n 495n 1u)
rclk clk_drive clk_pin 1k
xbufclk clk_pin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_1
ven_source en_drive 0 pwl(0 0 0.97u 0 0.975u {vddd})
ren en_drive en_pin 1k
xbufen en_pin 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
vboost_source boost_drive 0 pwl(0 0 0.97u 0 0.975u {vddd} 4u {vddd} 4.005u 0)
rboost boost_drive boost_pin 1k
xbufboost boost_pin 0 0 vddd vddd boost sky130_fd_sc_hd__buf_1
vmargin_source margin_drive 0 0
rmargin margin_drive margin_pin 1k
xbufmargin margin_pin 0 0 vddd vddd margin sky130_fd_sc_hd__buf_1

* selects as the sequencer's flops launch them. A kit multiplexer, switched by CLK through a kit inverter,
* passes a row's launch level while CLK is high and its keep level while CLK is low, and each level moves only
* in the half cycle where it is not passed. SEL then moves with a sharp edge a gate delay after CLK crosses half
* the supply (select_lag_ns), as a flop's output does, well before the columns' masters stop tracking.
xinvphase clk 0 0 vddd vddd phase sky130_fd_sc_hd__inv_1
vlaunch0_source launch0_drive 0 pwl(0 0 3.75u 0 3.755u {vddd} 4.75u {vddd} 4.755u 0)
rlaunch0 launch0_drive launch0 1k
vkeep0_source keep0_drive 0 pwl(0 0 4.25u 0 4.255u {vddd} 5.25u {vddd} 5.255u 0)
rkeep0 keep0_drive keep0 1k
xmuxsel0 launch0 keep0 phase 0 0 vddd vddd sel0 sky130_fd_sc_hd__mux2_1
vlaunch1_source launch1_drive 0 pwl(0 0 4.75u 0 4.755u {vddd} 5.75u {vddd} 5.755u 0)
rlaunch1 launch1_drive launch1 1k
vkeep1_source keep1_drive 0 pwl(0 0 5.25u 0 5.255u {vddd} 6.25u {vddd} 6.255u 0)
rkeep1 keep1_drive keep1 1k
xmuxsel1 launch1 keep1 phase 0 0 vddd vddd sel1 sky130_fd_sc_hd__mux2_1
vlaunch2_source launch2_drive 0 pwl(0 0 5.75u 0 5.755u {vddd} 6.75u {vddd} 6.755u 0)
rlaunch2 launch2_drive launch2 1k
vkeep2_source keep2_drive 0 pwl(0 0 6.25u 0 6.255u {vddd} 7.25u {vddd} 7.255u 0)
rkeep2 keep2_drive keep2 1k
xmuxsel2 launch2 keep2 phase 0 0 vddd vddd sel2 sky130_fd_sc_hd__mux2_1
vlaunch3_source launch3_drive 0 pwl(0 0 6.75u 0 6.755u {vddd} 7.75u {vddd} 7.755u 0)
rlaunch3 launch3_drive launch3 1k
vkeep3_source keep3_drive 0 pwl(0 0 7.25u 0 7.255u {vddd} 8.25u {vddd} 8.255u 0)
rkeep3 keep3_drive keep3 1k
xmuxsel3 launch3 keep3 phase 0 0 vddd vddd sel3 sky130_fd_sc_hd__mux2_1
vlaunch4_source launch4_drive 0 pwl(0 0 7.75u 0 7.755u {vddd} 8.75u {vddd} 8.755u 0)
rlaunch4 launch4_drive launch4 1k
vkeep4_source keep4_drive 0 pwl(0 0 8.25u 0 8.255u {vddd} 9.25u {vddd} 9.255u 0)
rkeep4 keep4_drive keep4 1k
xmuxsel4 launch4 keep4 phase 0 0 vddd vddd sel4 sky130_fd_sc_hd__mux2_1
vlaunch5_source launch5_drive 0 pwl(0 0 8.75u 0 8.755u {vddd} 9.75u {vddd} 9.755u 0)
rlaunch5 launch5_drive launch5 1k
vkeep5_source keep5_drive 0 pwl(0 0 9.25u 0 9.255u {vddd} 10.25u {vddd} 10.255u 0)
rkeep5 keep5_drive keep5 1k
xmuxsel5 launch5 keep5 phase 0 0 vddd vddd sel5 sky130_fd_sc_hd__mux2_1
vlaunch6_source launch6_drive 0 pwl(0 0 9.75u 0 9.755u {vddd} 10.75u {vddd} 10.755u 0)
rlaunch6 launch6_drive launch6 1k
vkeep6_source keep6_drive 0 pwl(0 0 10.25u 0 10.255u {vddd} 11.25u {vddd} 11.255u 0)
rkeep6 keep6_drive keep6 1k
xmuxsel6 launch6 keep6 phase 0 0 vddd vddd sel6 sky130_fd_sc_hd__mux2_1
vlaunch7_source launch7_drive 0 pwl(0 0 10.75u 0 10.755u {vddd} 11.75u {vddd} 11.755u 0)
rlaunch7 launch7_drive launch7 1k
vkeep7_source keep7_drive 0 pwl(0 0 11.25u 0 11.255u {vddd} 12.25u {vddd} 12.255u 0)
rkeep7 keep7_drive keep7 1k
xmuxsel7 launch7 keep7 phase 0 0 vddd vddd sel7 sky130_fd_sc_hd__mux2_1
vlaunch8_source launch8_drive 0 pwl(0 0 11.75u 0 11.755u {vddd} 12.75u {vddd} 12.755u 0)
rlaunch8 launch8_drive launch8 1k
vkeep8_source keep8_drive 0 pwl(0 0 12.25u 0 12.255u {vddd} 13.25u {vddd} 13.255u 0)
rkeep8 keep8_drive keep8 1k
xmuxsel8 launch8 keep8 phase 0 0 vddd vddd sel8 sky130_fd_sc_hd__mux2_1
vlaunch9_source launch9_drive 0 pwl(0 0 12.75u 0 12.755u {vddd} 13.75u {vddd} 13.755u 0)
rlaunch9 launch9_drive launch9 1k
vkeep9_source keep9_drive 0 pwl(0 0 13.25u 0 13.255u {vddd} 14.25u {vddd} 14.255u 0)
rkeep9 keep9_drive keep9 1k
xmuxsel9 launch9 keep9 phase 0 0 vddd vddd sel9 sky130_fd_sc_hd__mux2_1
vlaunch10_source launch10_drive 0 pwl(0 0 13.75u 0 13.755u {vddd} 14.75u {vddd} 14.755u 0)
rlaunch10 launch10_drive launch10 1k
vkeep10_source keep10_drive 0 pwl(0 0 14.25u 0 14.255u {vddd} 15.25u {vddd} 15.255u 0)
rkeep10 keep10_drive keep10 1k
xmuxsel10 launch10 keep10 phase 0 0 vddd vddd sel10 sky130_fd_sc_hd__mux2_1
vlaunch11_source launch11_drive 0 pwl(0 0 14.75u 0 14.755u {vddd} 15.75u {vddd} 15.755u 0)
rlaunch11 launch11_drive launch11 1k
vkeep11_source keep11_drive 0 pwl(0 0 15.25u 0 15.255u {vddd} 16.25u {vddd} 16.255u 0)
rkeep11 keep11_drive keep11 1k
xmuxsel11 launch11 keep11 phase 0 0 vddd vddd sel11 sky130_fd_sc_hd__mux2_1
vlaunch12_source launch12_drive 0 pwl(0 0 15.75u 0 15.755u {vddd} 16.75u {vddd} 16.755u 0)
rlaunch12 launch12_drive launch12 1k
vkeep12_source keep12_drive 0 pwl(0 0 16.25u 0 16.255u {vddd} 17.25u {vddd} 17.255u 0)
rkeep12 keep12_drive keep12 1k
xmuxsel12 launch12 keep12 phase 0 0 vddd vddd sel12 sky130_fd_sc_hd__mux2_1
vlaunch13_source launch13_drive 0 pwl(0 0 16.75u 0 16.755u {vddd} 17.75u {vddd} 17.755u 0)
rlaunch13 launch13_drive launch13 1k
vkeep13_source keep13_drive 0 pwl(0 0 17.25u 0 17.255u {vddd} 18.25u {vddd} 18.255u 0)
rkeep13 keep13_drive keep13 1k
xmuxsel13 launch13 keep13 phase 0 0 vddd vddd sel13 sky130_fd_sc_hd__mux2_1
vlaunch14_source launch14_drive 0 pwl(0 0 17.75u 0 17.755u {vddd} 18.75u {vddd} 18.755u 0)
rlaunch14 launch14_drive launch14 1k
vkeep14_source keep14_drive 0 pwl(0 0 18.25u 0 18.255u {vddd} 19.25u {vddd} 19.255u 0)
rkeep14 keep14_drive keep14 1k
xmuxsel14 launch14 keep14 phase 0 0 vddd vddd sel14 sky130_fd_sc_hd__mux2_1
vlaunch15_source launch15_drive 0 pwl(0 0 18.75u 0 18.755u {vddd} 19.75u {vddd} 19.755u 0)
rlaunch15 launch15_drive launch15 1k
vkeep15_source keep15_drive 0 pwl(0 0 19.25u 0 19.255u {vddd} 20.25u {vddd} 20.255u 0)
rkeep15 keep15_drive keep15 1k
xmuxsel15 launch15 keep15 phase 0 0 vddd vddd sel15 sky130_fd_sc_hd__mux2_1

* bias, swing control, wordline level, row clock, drivers and wire estimates, wired as tools/write_core.py
* wires rom_core
xbias ibias isw irep vbd en vdda 0 bias
xswing ibias isw en boost vbp vrep vrep vdda 0 swing_ctrl
xlevel ibias irep en vwl push push vdda 0 wl_level
xrowclock clk en rowclk rowclkb vdda 0 row_clock
xrow0 sel0 rowclk rowclkb en vwl wl0 vdda 0 wl_driver
cwirewl0 wl0 0 100f
xrow1 sel1 rowclk rowclkb en vwl wl1 vdda 0 wl_driver
cwirewl1 wl1 0 100f
xrow2 sel2 rowclk rowclkb en vwl wl2 vdda 0 wl_driver
cwirewl2 wl2 0 100f
xrow3 sel3 rowclk rowclkb en vwl wl3 vdda 0 wl_driver
cwirewl3 wl3 0 100f
xrow4 sel4 rowclk rowclkb en vwl wl4 vdda 0 wl_driver
cwirewl4 wl4 0 100f
xrow5 sel5 rowclk rowclkb en vwl wl5 vdda 0 wl_driver
cwirewl5 wl5 0 100f
xrow6 sel6 rowclk rowclkb en vwl wl6 vdda 0 wl_driver
cwirewl6 wl6 0 100f
xrow7 sel7 rowclk rowclkb en vwl wl7 vdda 0 wl_driver
cwirewl7 wl7 0 100f
xrow8 sel8 rowclk rowclkb en vwl wl8 vdda 0 wl_driver
cwirewl8 wl8 0 100f
xrow9 sel9 rowclk rowclkb en vwl wl9 vdda 0 wl_driver
cwirewl9 wl9 0 100f
xrow10 sel10 rowclk rowclkb en vwl wl10 vdda 0 wl_driver
cwirewl10 wl10 0 100f
xrow11 sel11 rowclk rowclkb en vwl wl11 vdda 0 wl_driver
cwirewl11 wl11 0 100f
xrow12 sel12 rowclk rowclkb en vwl wl12 vdda 0 wl_driver
cwirewl12 wl12 0 100f
xrow13 sel13 rowclk rowclkb en vwl wl13 vdda 0 wl_driver
cwirewl13 wl13 0 100f
xrow14 sel14 rowclk rowclkb en vwl wl14 vdda 0 wl_driver
cwirewl14 wl14 0 100f
xrow15 sel15 rowclk rowclkb en vwl wl15 vdda 0 wl_driver
cwirewl15 wl15 0 100f
xmarginrow margin rowclk rowclkb en vwl mwl vdda 0 wl_driver
cwiremwl mwl 0 100f
cwirevwl vwl 0 40f
cwirerowclk rowclk 0 5f
cwirerowclkb rowclkb 0 5f
cwirevbp vbp 0 40f
cwirevbd vbd 0 80f
cwireibias ibias 0 10f
cwireclk clk 0 60f
cwireen en 0 15f

* the two columns read, each into a boundary cell on vddd
xone blone rblone wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk en ibias vbp vbd doutone vdda 0 rom_column
xzero blzero rblzero wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 mwl open0 open1 open2 open3 open4 open5 open6 open7 open8 open9 open10 open11 open12 open13 open14 open15 clk en ibias vbp vbd doutzero vdda 0 rom_column
xbufone doutone 0 0 vddd vddd doutone_pad sky130_fd_sc_hd__buf_1
xbufzero doutzero 0 0 vddd vddd doutzero_pad sky130_fd_sc_hd__buf_1

* the other fourteen columns. Their comparators load vbn and vbp, clocked as the columns clock theirs; each row
* carries seven programmed and seven open cells and fourteen reference devices, the margin row fourteen margin
* devices, and vbd fourteen pairs of ramp gates. Their sizes must follow cells/rom_column.spice. With sixteen whole
* columns in their place the differentials at tt moved by less than 1 mV in every row, at a quarter of the run time.
xloadclkb clk 0 0 vdda vdda loadclkb sky130_fd_sc_hd__inv_1
xloadclki loadclkb 0 0 vdda vdda loadclki sky130_fd_sc_hd__inv_1
vloadhigh loadhigh 0 {vdd-0.05}
vloadlow loadlow 0 {vdd-0.25}
xloadsense0 loadlow loadhigh loadclki loadclkb ibias vbp en loadqp0 loadqn0 vdda 0 sense_comparator
xloadsense1 loadhigh loadlow loadclki loadclkb ibias vbp en loadqp1 loadqn1 vdda 0 sense_comparator
xloadsense2 loadlow loadhigh loadclki loadclkb ibias vbp en loadqp2 loadqn2 vdda 0 sense_comparator
xloadsense3 loadhigh loadlow loadclki loadclkb ibias vbp en loadqp3 loadqn3 vdda 0 sense_comparator
xloadsense4 loadlow loadhigh loadclki loadclkb ibias vbp en loadqp4 loadqn4 vdda 0 sense_comparator
xloadsense5 loadhigh loadlow loadclki loadclkb ibias vbp en loadqp5 loadqn5 vdda 0 sense_comparator
xloadsense6 loadlow loadhigh loadclki loadclkb ibias vbp en loadqp6 loadqn6 vdda 0 sense_comparator
xloadsense7 loadhigh loadlow loadclki loadclkb ibias vbp en loadqp7 loadqn7 vdda 0 sense_comparator
xloadsense8 loadlow loadhigh loadclki loadclkb ibias vbp en loadqp8 loadqn8 vdda 0 sense_comparator
xloadsense9 loadhigh loadlow loadclki loadclkb ibias vbp en loadqp9 loadqn9 vdda 0 sense_comparator
xloadsense10 loadlow loadhigh loadclki loadclkb ibias vbp en loadqp10 loadqn10 vdda 0 sense_comparator
xloadsense11 loadhigh loadlow loadclki loadclkb ibias vbp en loadqp11 loadqn11 vdda 0 sense_comparator
xloadsense12 loadlow loadhigh loadclki loadclkb ibias vbp en loadqp12 loadqn12 vdda 0 sense_comparator
xloadsense13 loadhigh loadlow loadclki loadclkb ibias vbp en loadqp13 loadqn13 vdda 0 sense_comparator
xloadcell0 vdda wl0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen0 vdda wl0 loadopen0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref0 vdda wl0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell1 vdda wl1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen1 vdda wl1 loadopen1 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref1 vdda wl1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell2 vdda wl2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen2 vdda wl2 loadopen2 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref2 vdda wl2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell3 vdda wl3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen3 vdda wl3 loadopen3 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref3 vdda wl3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell4 vdda wl4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen4 vdda wl4 loadopen4 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref4 vdda wl4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell5 vdda wl5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen5 vdda wl5 loadopen5 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref5 vdda wl5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell6 vdda wl6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen6 vdda wl6 loadopen6 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref6 vdda wl6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell7 vdda wl7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen7 vdda wl7 loadopen7 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref7 vdda wl7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell8 vdda wl8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen8 vdda wl8 loadopen8 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref8 vdda wl8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell9 vdda wl9 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen9 vdda wl9 loadopen9 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref9 vdda wl9 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell10 vdda wl10 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen10 vdda wl10 loadopen10 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref10 vdda wl10 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell11 vdda wl11 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen11 vdda wl11 loadopen11 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref11 vdda wl11 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell12 vdda wl12 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen12 vdda wl12 loadopen12 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref12 vdda wl12 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell13 vdda wl13 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen13 vdda wl13 loadopen13 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref13 vdda wl13 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell14 vdda wl14 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen14 vdda wl14 loadopen14 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref14 vdda wl14 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadcell15 vdda wl15 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadopen15 vdda wl15 loadopen15 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xloadref15 vdda wl15 0 0 sky130_fd_pr__nfet_01v8 w=1 l=13.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14
xloadmargin vdda mwl 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=20 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 m=14
xloadramp vdda vbd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=28

* KLU and a 10 ns step limit: the converters' latches decide as with 2 ns, and the differentials moved by
* 0.5 mV at tt at half the CPU time (design notes, Sign-off time)
.option klu

.control
set num_threads=1
save v(blone) v(rblone) v(blzero) v(rblzero) v(doutone) v(doutzero) v(ibias) v(vwl) v(vdda) v(clk) v(sel0) v(sel1) v(xone.clkb) v(xzero.clkb) v(rowclk) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 10n 21.95u 0 10n
* waveforms for the datasheet, into the run folder
write column.raw v(blone) v(rblone) v(blzero) v(rblzero) v(clk) v(vwl) v(xone.clkb) v(rowclk) v(sel0) v(sel1) v(wl0) v(wl1)
let one = v(rblone) - v(blone)
let zero = v(blzero) - v(rblzero)
let worst = vector(32)
meas tran supply find v(vdda) at=4.998u
let half = supply / 2
let bit_errors = 0

* each column is read when its own clkb falls through half the supply, the moment its master cuts the
* input pair. Every edge's cuts, row change and precharge start are measured into names that start at zero,
* because a failed meas keeps the old value. One that is not found is counted, and then no figure is printed.
let missing = 0
let row_margin = vector(32)
let precharge_margin = vector(16)
let cut_one_r0 = 0
let cut_zero_r0 = 0
let change_r0 = 0
let settled_r0 = 0
let precharge_r0 = 0
meas tran edge_r0 when v(clk)=$&half rise=1 from=4.9u to=5.1u
meas tran cut_one_r0 when v(xone.clkb)=$&half fall=1 from=4.9u to=5.1u
meas tran cut_zero_r0 when v(xzero.clkb)=$&half fall=1 from=4.9u to=5.1u
meas tran rest_r0 find v(wl0) at=4.99u
let start_fall = rest_r0 * 0.9
let end_fall = rest_r0 * 0.1
meas tran change_r0 when v(wl0)=$&start_fall fall=1 from=4.99u to=5.2u
meas tran settled_r0 when v(wl0)=$&end_fall fall=1 from=4.99u to=5.2u
meas tran level_r0 find v(blone) at=$&cut_one_r0
let precharge_level = level_r0 + 0.03
meas tran precharge_r0 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r0 to=5.2u
let missing = missing + (cut_one_r0 eq 0) + (cut_zero_r0 eq 0) + (change_r0 eq 0) + (settled_r0 eq 0) + (precharge_r0 eq 0)
let row_margin[0] = change_r0 - cut_one_r0
let row_margin[1] = change_r0 - cut_zero_r0
let precharge_margin[0] = precharge_r0 - settled_r0
meas tran one_r0 find one at=$&cut_one_r0
meas tran zero_r0 find zero at=$&cut_zero_r0
meas tran dout_one_r0 find v(doutone) at=5.9u
meas tran dout_zero_r0 find v(doutzero) at=5.9u
let worst[0] = one_r0
let worst[1] = zero_r0
let bit_errors = bit_errors + (dout_one_r0 lt supply / 2) + (dout_zero_r0 gt supply / 2)
let cut_one_r1 = 0
let cut_zero_r1 = 0
let change_r1 = 0
let settled_r1 = 0
let precharge_r1 = 0
meas tran cut_one_r1 when v(xone.clkb)=$&half fall=1 from=5.9u to=6.1u
meas tran cut_zero_r1 when v(xzero.clkb)=$&half fall=1 from=5.9u to=6.1u
meas tran rest_r1 find v(wl1) at=5.99u
let start_fall = rest_r1 * 0.9
let end_fall = rest_r1 * 0.1
meas tran change_r1 when v(wl1)=$&start_fall fall=1 from=5.99u to=6.2u
meas tran settled_r1 when v(wl1)=$&end_fall fall=1 from=5.99u to=6.2u
meas tran level_r1 find v(blone) at=$&cut_one_r1
let precharge_level = level_r1 + 0.03
meas tran precharge_r1 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r1 to=6.2u
let missing = missing + (cut_one_r1 eq 0) + (cut_zero_r1 eq 0) + (change_r1 eq 0) + (settled_r1 eq 0) + (precharge_r1 eq 0)
let row_margin[2] = change_r1 - cut_one_r1
let row_margin[3] = change_r1 - cut_zero_r1
let precharge_margin[1] = precharge_r1 - settled_r1
meas tran one_r1 find one at=$&cut_one_r1
meas tran zero_r1 find zero at=$&cut_zero_r1
meas tran dout_one_r1 find v(doutone) at=6.9u
meas tran dout_zero_r1 find v(doutzero) at=6.9u
let worst[2] = one_r1
let worst[3] = zero_r1
let bit_errors = bit_errors + (dout_one_r1 lt supply / 2) + (dout_zero_r1 gt supply / 2)
let cut_one_r2 = 0
let cut_zero_r2 = 0
let change_r2 = 0
let settled_r2 = 0
let precharge_r2 = 0
meas tran cut_one_r2 when v(xone.clkb)=$&half fall=1 from=6.9u to=7.1u
meas tran cut_zero_r2 when v(xzero.clkb)=$&half fall=1 from=6.9u to=7.1u
meas tran rest_r2 find v(wl2) at=6.99u
let start_fall = rest_r2 * 0.9
let end_fall = rest_r2 * 0.1
meas tran change_r2 when v(wl2)=$&start_fall fall=1 from=6.99u to=7.2u
meas tran settled_r2 when v(wl2)=$&end_fall fall=1 from=6.99u to=7.2u
meas tran level_r2 find v(blone) at=$&cut_one_r2
let precharge_level = level_r2 + 0.03
meas tran precharge_r2 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r2 to=7.2u
let missing = missing + (cut_one_r2 eq 0) + (cut_zero_r2 eq 0) + (change_r2 eq 0) + (settled_r2 eq 0) + (precharge_r2 eq 0)
let row_margin[4] = change_r2 - cut_one_r2
let row_margin[5] = change_r2 - cut_zero_r2
let precharge_margin[2] = precharge_r2 - settled_r2
meas tran one_r2 find one at=$&cut_one_r2
meas tran zero_r2 find zero at=$&cut_zero_r2
meas tran dout_one_r2 find v(doutone) at=7.9u
meas tran dout_zero_r2 find v(doutzero) at=7.9u
let worst[4] = one_r2
let worst[5] = zero_r2
let bit_errors = bit_errors + (dout_one_r2 lt supply / 2) + (dout_zero_r2 gt supply / 2)
let cut_one_r3 = 0
let cut_zero_r3 = 0
let change_r3 = 0
let settled_r3 = 0
let precharge_r3 = 0
meas tran cut_one_r3 when v(xone.clkb)=$&half fall=1 from=7.9u to=8.1u
meas tran cut_zero_r3 when v(xzero.clkb)=$&half fall=1 from=7.9u to=8.1u
meas tran rest_r3 find v(wl3) at=7.99u
let start_fall = rest_r3 * 0.9
let end_fall = rest_r3 * 0.1
meas tran change_r3 when v(wl3)=$&start_fall fall=1 from=7.99u to=8.2u
meas tran settled_r3 when v(wl3)=$&end_fall fall=1 from=7.99u to=8.2u
meas tran level_r3 find v(blone) at=$&cut_one_r3
let precharge_level = level_r3 + 0.03
meas tran precharge_r3 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r3 to=8.2u
let missing = missing + (cut_one_r3 eq 0) + (cut_zero_r3 eq 0) + (change_r3 eq 0) + (settled_r3 eq 0) + (precharge_r3 eq 0)
let row_margin[6] = change_r3 - cut_one_r3
let row_margin[7] = change_r3 - cut_zero_r3
let precharge_margin[3] = precharge_r3 - settled_r3
meas tran one_r3 find one at=$&cut_one_r3
meas tran zero_r3 find zero at=$&cut_zero_r3
meas tran dout_one_r3 find v(doutone) at=8.9u
meas tran dout_zero_r3 find v(doutzero) at=8.9u
let worst[6] = one_r3
let worst[7] = zero_r3
let bit_errors = bit_errors + (dout_one_r3 lt supply / 2) + (dout_zero_r3 gt supply / 2)
let cut_one_r4 = 0
let cut_zero_r4 = 0
let change_r4 = 0
let settled_r4 = 0
let precharge_r4 = 0
meas tran cut_one_r4 when v(xone.clkb)=$&half fall=1 from=8.9u to=9.1u
meas tran cut_zero_r4 when v(xzero.clkb)=$&half fall=1 from=8.9u to=9.1u
meas tran rest_r4 find v(wl4) at=8.99u
let start_fall = rest_r4 * 0.9
let end_fall = rest_r4 * 0.1
meas tran change_r4 when v(wl4)=$&start_fall fall=1 from=8.99u to=9.2u
meas tran settled_r4 when v(wl4)=$&end_fall fall=1 from=8.99u to=9.2u
meas tran level_r4 find v(blone) at=$&cut_one_r4
let precharge_level = level_r4 + 0.03
meas tran precharge_r4 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r4 to=9.2u
let missing = missing + (cut_one_r4 eq 0) + (cut_zero_r4 eq 0) + (change_r4 eq 0) + (settled_r4 eq 0) + (precharge_r4 eq 0)
let row_margin[8] = change_r4 - cut_one_r4
let row_margin[9] = change_r4 - cut_zero_r4
let precharge_margin[4] = precharge_r4 - settled_r4
meas tran one_r4 find one at=$&cut_one_r4
meas tran zero_r4 find zero at=$&cut_zero_r4
meas tran dout_one_r4 find v(doutone) at=9.9u
meas tran dout_zero_r4 find v(doutzero) at=9.9u
let worst[8] = one_r4
let worst[9] = zero_r4
let bit_errors = bit_errors + (dout_one_r4 lt supply / 2) + (dout_zero_r4 gt supply / 2)
let cut_one_r5 = 0
let cut_zero_r5 = 0
let change_r5 = 0
let settled_r5 = 0
let precharge_r5 = 0
meas tran cut_one_r5 when v(xone.clkb)=$&half fall=1 from=9.9u to=10.1u
meas tran cut_zero_r5 when v(xzero.clkb)=$&half fall=1 from=9.9u to=10.1u
meas tran rest_r5 find v(wl5) at=9.99u
let start_fall = rest_r5 * 0.9
let end_fall = rest_r5 * 0.1
meas tran change_r5 when v(wl5)=$&start_fall fall=1 from=9.99u to=10.2u
meas tran settled_r5 when v(wl5)=$&end_fall fall=1 from=9.99u to=10.2u
meas tran level_r5 find v(blone) at=$&cut_one_r5
let precharge_level = level_r5 + 0.03
meas tran precharge_r5 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r5 to=10.2u
let missing = missing + (cut_one_r5 eq 0) + (cut_zero_r5 eq 0) + (change_r5 eq 0) + (settled_r5 eq 0) + (precharge_r5 eq 0)
let row_margin[10] = change_r5 - cut_one_r5
let row_margin[11] = change_r5 - cut_zero_r5
let precharge_margin[5] = precharge_r5 - settled_r5
meas tran one_r5 find one at=$&cut_one_r5
meas tran zero_r5 find zero at=$&cut_zero_r5
meas tran dout_one_r5 find v(doutone) at=10.9u
meas tran dout_zero_r5 find v(doutzero) at=10.9u
let worst[10] = one_r5
let worst[11] = zero_r5
let bit_errors = bit_errors + (dout_one_r5 lt supply / 2) + (dout_zero_r5 gt supply / 2)
let cut_one_r6 = 0
let cut_zero_r6 = 0
let change_r6 = 0
let settled_r6 = 0
let precharge_r6 = 0
meas tran cut_one_r6 when v(xone.clkb)=$&half fall=1 from=10.9u to=11.1u
meas tran cut_zero_r6 when v(xzero.clkb)=$&half fall=1 from=10.9u to=11.1u
meas tran rest_r6 find v(wl6) at=10.99u
let start_fall = rest_r6 * 0.9
let end_fall = rest_r6 * 0.1
meas tran change_r6 when v(wl6)=$&start_fall fall=1 from=10.99u to=11.2u
meas tran settled_r6 when v(wl6)=$&end_fall fall=1 from=10.99u to=11.2u
meas tran level_r6 find v(blone) at=$&cut_one_r6
let precharge_level = level_r6 + 0.03
meas tran precharge_r6 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r6 to=11.2u
let missing = missing + (cut_one_r6 eq 0) + (cut_zero_r6 eq 0) + (change_r6 eq 0) + (settled_r6 eq 0) + (precharge_r6 eq 0)
let row_margin[12] = change_r6 - cut_one_r6
let row_margin[13] = change_r6 - cut_zero_r6
let precharge_margin[6] = precharge_r6 - settled_r6
meas tran one_r6 find one at=$&cut_one_r6
meas tran zero_r6 find zero at=$&cut_zero_r6
meas tran dout_one_r6 find v(doutone) at=11.9u
meas tran dout_zero_r6 find v(doutzero) at=11.9u
let worst[12] = one_r6
let worst[13] = zero_r6
let bit_errors = bit_errors + (dout_one_r6 lt supply / 2) + (dout_zero_r6 gt supply / 2)
let cut_one_r7 = 0
let cut_zero_r7 = 0
let change_r7 = 0
let settled_r7 = 0
let precharge_r7 = 0
meas tran cut_one_r7 when v(xone.clkb)=$&half fall=1 from=11.9u to=12.1u
meas tran cut_zero_r7 when v(xzero.clkb)=$&half fall=1 from=11.9u to=12.1u
meas tran rest_r7 find v(wl7) at=11.99u
let start_fall = rest_r7 * 0.9
let end_fall = rest_r7 * 0.1
meas tran change_r7 when v(wl7)=$&start_fall fall=1 from=11.99u to=12.2u
meas tran settled_r7 when v(wl7)=$&end_fall fall=1 from=11.99u to=12.2u
meas tran level_r7 find v(blone) at=$&cut_one_r7
let precharge_level = level_r7 + 0.03
meas tran precharge_r7 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r7 to=12.2u
let missing = missing + (cut_one_r7 eq 0) + (cut_zero_r7 eq 0) + (change_r7 eq 0) + (settled_r7 eq 0) + (precharge_r7 eq 0)
let row_margin[14] = change_r7 - cut_one_r7
let row_margin[15] = change_r7 - cut_zero_r7
let precharge_margin[7] = precharge_r7 - settled_r7
meas tran one_r7 find one at=$&cut_one_r7
meas tran zero_r7 find zero at=$&cut_zero_r7
meas tran dout_one_r7 find v(doutone) at=12.9u
meas tran dout_zero_r7 find v(doutzero) at=12.9u
let worst[14] = one_r7
let worst[15] = zero_r7
let bit_errors = bit_errors + (dout_one_r7 lt supply / 2) + (dout_zero_r7 gt supply / 2)
let cut_one_r8 = 0
let cut_zero_r8 = 0
let change_r8 = 0
let settled_r8 = 0
let precharge_r8 = 0
meas tran cut_one_r8 when v(xone.clkb)=$&half fall=1 from=12.9u to=13.1u
meas tran cut_zero_r8 when v(xzero.clkb)=$&half fall=1 from=12.9u to=13.1u
meas tran rest_r8 find v(wl8) at=12.99u
let start_fall = rest_r8 * 0.9
let end_fall = rest_r8 * 0.1
meas tran change_r8 when v(wl8)=$&start_fall fall=1 from=12.99u to=13.2u
meas tran settled_r8 when v(wl8)=$&end_fall fall=1 from=12.99u to=13.2u
meas tran level_r8 find v(blone) at=$&cut_one_r8
let precharge_level = level_r8 + 0.03
meas tran precharge_r8 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r8 to=13.2u
let missing = missing + (cut_one_r8 eq 0) + (cut_zero_r8 eq 0) + (change_r8 eq 0) + (settled_r8 eq 0) + (precharge_r8 eq 0)
let row_margin[16] = change_r8 - cut_one_r8
let row_margin[17] = change_r8 - cut_zero_r8
let precharge_margin[8] = precharge_r8 - settled_r8
meas tran one_r8 find one at=$&cut_one_r8
meas tran zero_r8 find zero at=$&cut_zero_r8
meas tran dout_one_r8 find v(doutone) at=13.9u
meas tran dout_zero_r8 find v(doutzero) at=13.9u
let worst[16] = one_r8
let worst[17] = zero_r8
let bit_errors = bit_errors + (dout_one_r8 lt supply / 2) + (dout_zero_r8 gt supply / 2)
let cut_one_r9 = 0
let cut_zero_r9 = 0
let change_r9 = 0
let settled_r9 = 0
let precharge_r9 = 0
meas tran cut_one_r9 when v(xone.clkb)=$&half fall=1 from=13.9u to=14.1u
meas tran cut_zero_r9 when v(xzero.clkb)=$&half fall=1 from=13.9u to=14.1u
meas tran rest_r9 find v(wl9) at=13.99u
let start_fall = rest_r9 * 0.9
let end_fall = rest_r9 * 0.1
meas tran change_r9 when v(wl9)=$&start_fall fall=1 from=13.99u to=14.2u
meas tran settled_r9 when v(wl9)=$&end_fall fall=1 from=13.99u to=14.2u
meas tran level_r9 find v(blone) at=$&cut_one_r9
let precharge_level = level_r9 + 0.03
meas tran precharge_r9 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r9 to=14.2u
let missing = missing + (cut_one_r9 eq 0) + (cut_zero_r9 eq 0) + (change_r9 eq 0) + (settled_r9 eq 0) + (precharge_r9 eq 0)
let row_margin[18] = change_r9 - cut_one_r9
let row_margin[19] = change_r9 - cut_zero_r9
let precharge_margin[9] = precharge_r9 - settled_r9
meas tran one_r9 find one at=$&cut_one_r9
meas tran zero_r9 find zero at=$&cut_zero_r9
meas tran dout_one_r9 find v(doutone) at=14.9u
meas tran dout_zero_r9 find v(doutzero) at=14.9u
let worst[18] = one_r9
let worst[19] = zero_r9
let bit_errors = bit_errors + (dout_one_r9 lt supply / 2) + (dout_zero_r9 gt supply / 2)
let cut_one_r10 = 0
let cut_zero_r10 = 0
let change_r10 = 0
let settled_r10 = 0
let precharge_r10 = 0
meas tran cut_one_r10 when v(xone.clkb)=$&half fall=1 from=14.9u to=15.1u
meas tran cut_zero_r10 when v(xzero.clkb)=$&half fall=1 from=14.9u to=15.1u
meas tran rest_r10 find v(wl10) at=14.99u
let start_fall = rest_r10 * 0.9
let end_fall = rest_r10 * 0.1
meas tran change_r10 when v(wl10)=$&start_fall fall=1 from=14.99u to=15.2u
meas tran settled_r10 when v(wl10)=$&end_fall fall=1 from=14.99u to=15.2u
meas tran level_r10 find v(blone) at=$&cut_one_r10
let precharge_level = level_r10 + 0.03
meas tran precharge_r10 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r10 to=15.2u
let missing = missing + (cut_one_r10 eq 0) + (cut_zero_r10 eq 0) + (change_r10 eq 0) + (settled_r10 eq 0) + (precharge_r10 eq 0)
let row_margin[20] = change_r10 - cut_one_r10
let row_margin[21] = change_r10 - cut_zero_r10
let precharge_margin[10] = precharge_r10 - settled_r10
meas tran one_r10 find one at=$&cut_one_r10
meas tran zero_r10 find zero at=$&cut_zero_r10
meas tran dout_one_r10 find v(doutone) at=15.9u
meas tran dout_zero_r10 find v(doutzero) at=15.9u
let worst[20] = one_r10
let worst[21] = zero_r10
let bit_errors = bit_errors + (dout_one_r10 lt supply / 2) + (dout_zero_r10 gt supply / 2)
let cut_one_r11 = 0
let cut_zero_r11 = 0
let change_r11 = 0
let settled_r11 = 0
let precharge_r11 = 0
meas tran cut_one_r11 when v(xone.clkb)=$&half fall=1 from=15.9u to=16.1u
meas tran cut_zero_r11 when v(xzero.clkb)=$&half fall=1 from=15.9u to=16.1u
meas tran rest_r11 find v(wl11) at=15.99u
let start_fall = rest_r11 * 0.9
let end_fall = rest_r11 * 0.1
meas tran change_r11 when v(wl11)=$&start_fall fall=1 from=15.99u to=16.2u
meas tran settled_r11 when v(wl11)=$&end_fall fall=1 from=15.99u to=16.2u
meas tran level_r11 find v(blone) at=$&cut_one_r11
let precharge_level = level_r11 + 0.03
meas tran precharge_r11 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r11 to=16.2u
let missing = missing + (cut_one_r11 eq 0) + (cut_zero_r11 eq 0) + (change_r11 eq 0) + (settled_r11 eq 0) + (precharge_r11 eq 0)
let row_margin[22] = change_r11 - cut_one_r11
let row_margin[23] = change_r11 - cut_zero_r11
let precharge_margin[11] = precharge_r11 - settled_r11
meas tran one_r11 find one at=$&cut_one_r11
meas tran zero_r11 find zero at=$&cut_zero_r11
meas tran dout_one_r11 find v(doutone) at=16.9u
meas tran dout_zero_r11 find v(doutzero) at=16.9u
let worst[22] = one_r11
let worst[23] = zero_r11
let bit_errors = bit_errors + (dout_one_r11 lt supply / 2) + (dout_zero_r11 gt supply / 2)
let cut_one_r12 = 0
let cut_zero_r12 = 0
let change_r12 = 0
let settled_r12 = 0
let precharge_r12 = 0
meas tran cut_one_r12 when v(xone.clkb)=$&half fall=1 from=16.9u to=17.1u
meas tran cut_zero_r12 when v(xzero.clkb)=$&half fall=1 from=16.9u to=17.1u
meas tran rest_r12 find v(wl12) at=16.99u
let start_fall = rest_r12 * 0.9
let end_fall = rest_r12 * 0.1
meas tran change_r12 when v(wl12)=$&start_fall fall=1 from=16.99u to=17.2u
meas tran settled_r12 when v(wl12)=$&end_fall fall=1 from=16.99u to=17.2u
meas tran level_r12 find v(blone) at=$&cut_one_r12
let precharge_level = level_r12 + 0.03
meas tran precharge_r12 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r12 to=17.2u
let missing = missing + (cut_one_r12 eq 0) + (cut_zero_r12 eq 0) + (change_r12 eq 0) + (settled_r12 eq 0) + (precharge_r12 eq 0)
let row_margin[24] = change_r12 - cut_one_r12
let row_margin[25] = change_r12 - cut_zero_r12
let precharge_margin[12] = precharge_r12 - settled_r12
meas tran one_r12 find one at=$&cut_one_r12
meas tran zero_r12 find zero at=$&cut_zero_r12
meas tran dout_one_r12 find v(doutone) at=17.9u
meas tran dout_zero_r12 find v(doutzero) at=17.9u
let worst[24] = one_r12
let worst[25] = zero_r12
let bit_errors = bit_errors + (dout_one_r12 lt supply / 2) + (dout_zero_r12 gt supply / 2)
let cut_one_r13 = 0
let cut_zero_r13 = 0
let change_r13 = 0
let settled_r13 = 0
let precharge_r13 = 0
meas tran cut_one_r13 when v(xone.clkb)=$&half fall=1 from=17.9u to=18.1u
meas tran cut_zero_r13 when v(xzero.clkb)=$&half fall=1 from=17.9u to=18.1u
meas tran rest_r13 find v(wl13) at=17.99u
let start_fall = rest_r13 * 0.9
let end_fall = rest_r13 * 0.1
meas tran change_r13 when v(wl13)=$&start_fall fall=1 from=17.99u to=18.2u
meas tran settled_r13 when v(wl13)=$&end_fall fall=1 from=17.99u to=18.2u
meas tran level_r13 find v(blone) at=$&cut_one_r13
let precharge_level = level_r13 + 0.03
meas tran precharge_r13 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r13 to=18.2u
let missing = missing + (cut_one_r13 eq 0) + (cut_zero_r13 eq 0) + (change_r13 eq 0) + (settled_r13 eq 0) + (precharge_r13 eq 0)
let row_margin[26] = change_r13 - cut_one_r13
let row_margin[27] = change_r13 - cut_zero_r13
let precharge_margin[13] = precharge_r13 - settled_r13
meas tran one_r13 find one at=$&cut_one_r13
meas tran zero_r13 find zero at=$&cut_zero_r13
meas tran dout_one_r13 find v(doutone) at=18.9u
meas tran dout_zero_r13 find v(doutzero) at=18.9u
let worst[26] = one_r13
let worst[27] = zero_r13
let bit_errors = bit_errors + (dout_one_r13 lt supply / 2) + (dout_zero_r13 gt supply / 2)
let cut_one_r14 = 0
let cut_zero_r14 = 0
let change_r14 = 0
let settled_r14 = 0
let precharge_r14 = 0
meas tran cut_one_r14 when v(xone.clkb)=$&half fall=1 from=18.9u to=19.1u
meas tran cut_zero_r14 when v(xzero.clkb)=$&half fall=1 from=18.9u to=19.1u
meas tran rest_r14 find v(wl14) at=18.99u
let start_fall = rest_r14 * 0.9
let end_fall = rest_r14 * 0.1
meas tran change_r14 when v(wl14)=$&start_fall fall=1 from=18.99u to=19.2u
meas tran settled_r14 when v(wl14)=$&end_fall fall=1 from=18.99u to=19.2u
meas tran level_r14 find v(blone) at=$&cut_one_r14
let precharge_level = level_r14 + 0.03
meas tran precharge_r14 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r14 to=19.2u
let missing = missing + (cut_one_r14 eq 0) + (cut_zero_r14 eq 0) + (change_r14 eq 0) + (settled_r14 eq 0) + (precharge_r14 eq 0)
let row_margin[28] = change_r14 - cut_one_r14
let row_margin[29] = change_r14 - cut_zero_r14
let precharge_margin[14] = precharge_r14 - settled_r14
meas tran one_r14 find one at=$&cut_one_r14
meas tran zero_r14 find zero at=$&cut_zero_r14
meas tran dout_one_r14 find v(doutone) at=19.9u
meas tran dout_zero_r14 find v(doutzero) at=19.9u
let worst[28] = one_r14
let worst[29] = zero_r14
let bit_errors = bit_errors + (dout_one_r14 lt supply / 2) + (dout_zero_r14 gt supply / 2)
let cut_one_r15 = 0
let cut_zero_r15 = 0
let change_r15 = 0
let settled_r15 = 0
let precharge_r15 = 0
meas tran cut_one_r15 when v(xone.clkb)=$&half fall=1 from=19.9u to=20.1u
meas tran cut_zero_r15 when v(xzero.clkb)=$&half fall=1 from=19.9u to=20.1u
meas tran rest_r15 find v(wl15) at=19.99u
let start_fall = rest_r15 * 0.9
let end_fall = rest_r15 * 0.1
meas tran change_r15 when v(wl15)=$&start_fall fall=1 from=19.99u to=20.2u
meas tran settled_r15 when v(wl15)=$&end_fall fall=1 from=19.99u to=20.2u
meas tran level_r15 find v(blone) at=$&cut_one_r15
let precharge_level = level_r15 + 0.03
meas tran precharge_r15 when v(blone)=$&precharge_level rise=1 from=$&cut_one_r15 to=20.2u
let missing = missing + (cut_one_r15 eq 0) + (cut_zero_r15 eq 0) + (change_r15 eq 0) + (settled_r15 eq 0) + (precharge_r15 eq 0)
let row_margin[30] = change_r15 - cut_one_r15
let row_margin[31] = change_r15 - cut_zero_r15
let precharge_margin[15] = precharge_r15 - settled_r15
meas tran one_r15 find one at=$&cut_one_r15
meas tran zero_r15 find zero at=$&cut_zero_r15
meas tran dout_one_r15 find v(doutone) at=20.9u
meas tran dout_zero_r15 find v(doutzero) at=20.9u
let worst[30] = one_r15
let worst[31] = zero_r15
let bit_errors = bit_errors + (dout_one_r15 lt supply / 2) + (dout_zero_r15 gt supply / 2)
meas tran select_at when v(sel0)=$&half rise=1 from=3.9u to=4.1u
meas tran clock_at when v(clk)=$&half rise=1 from=3.9u to=4.1u
meas tran vbn_first find v(ibias) at=4.998u
meas tran vbn_last find v(ibias) at=19.998u
meas tran vwl_first find v(vwl) at=4.498u
meas tran vwl_last find v(vwl) at=19.498u
meas tran vwl_read find v(vwl) at=5.498u
if missing gt 0
  echo "missing_events = $&missing"
else
  * per row: the differential of the 1 and of the 0, positive when the read is right
  let one_r0_mv = one_r0 * 1000
  let zero_r0_mv = zero_r0 * 1000
  print one_r0_mv zero_r0_mv
  let one_r1_mv = one_r1 * 1000
  let zero_r1_mv = zero_r1 * 1000
  print one_r1_mv zero_r1_mv
  let one_r2_mv = one_r2 * 1000
  let zero_r2_mv = zero_r2 * 1000
  print one_r2_mv zero_r2_mv
  let one_r3_mv = one_r3 * 1000
  let zero_r3_mv = zero_r3 * 1000
  print one_r3_mv zero_r3_mv
  let one_r4_mv = one_r4 * 1000
  let zero_r4_mv = zero_r4 * 1000
  print one_r4_mv zero_r4_mv
  let one_r5_mv = one_r5 * 1000
  let zero_r5_mv = zero_r5 * 1000
  print one_r5_mv zero_r5_mv
  let one_r6_mv = one_r6 * 1000
  let zero_r6_mv = zero_r6 * 1000
  print one_r6_mv zero_r6_mv
  let one_r7_mv = one_r7 * 1000
  let zero_r7_mv = zero_r7 * 1000
  print one_r7_mv zero_r7_mv
  let one_r8_mv = one_r8 * 1000
  let zero_r8_mv = zero_r8 * 1000
  print one_r8_mv zero_r8_mv
  let one_r9_mv = one_r9 * 1000
  let zero_r9_mv = zero_r9 * 1000
  print one_r9_mv zero_r9_mv
  let one_r10_mv = one_r10 * 1000
  let zero_r10_mv = zero_r10 * 1000
  print one_r10_mv zero_r10_mv
  let one_r11_mv = one_r11 * 1000
  let zero_r11_mv = zero_r11 * 1000
  print one_r11_mv zero_r11_mv
  let one_r12_mv = one_r12 * 1000
  let zero_r12_mv = zero_r12 * 1000
  print one_r12_mv zero_r12_mv
  let one_r13_mv = one_r13 * 1000
  let zero_r13_mv = zero_r13 * 1000
  print one_r13_mv zero_r13_mv
  let one_r14_mv = one_r14 * 1000
  let zero_r14_mv = zero_r14 * 1000
  print one_r14_mv zero_r14_mv
  let one_r15_mv = one_r15 * 1000
  let zero_r15_mv = zero_r15 * 1000
  print one_r15_mv zero_r15_mv
  * the row change after the later of the two cuts, and the old row down before precharge, worst edge
  let row_margin_ns = vecmin(row_margin) * 1e9
  let precharge_margin_ns = vecmin(precharge_margin) * 1e9
  let cut_ns = (cut_one_r0 - edge_r0) * 1e9
  let row_change_ns = (change_r0 - edge_r0) * 1e9
  let select_lag_ns = (select_at - clock_at) * 1e9
  print cut_ns row_change_ns row_margin_ns precharge_margin_ns select_lag_ns
  * drift of the bias line and of the wordline rail from the first row's read to the last
  let vbn_drift_mv = (vbn_first - vbn_last) * 1000
  let wordline_drift_mv = (vwl_first - vwl_last) * 1000
  print vbn_drift_mv wordline_drift_mv
  let wordline_mv = vwl_read * 1000
  print wordline_mv
  print bit_errors
  let differential_mv = vecmin(worst) * 1000
  print differential_mv
end
.endc
