wilrom one column read through every row: a 1 and a 0 in each, with the schematic bias, wordline level and drivers
* xone has every cell programmed and reads 1 in every row, xzero has none and reads 0. Rows are selected in turn
* from 4 us as the sequencer walks them after EN at 0.97 us, with the margin row held low. The other fourteen
* columns of rom_core are stood in for by their loads on the shared nets, so that the bias lines, the swing loop
* and the wordline rail see what they see in the array.
.param vdd=1.8 vddd=1.8

* supplies, 1 ohm each
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1
vddd_source vddd_in 0 {vddd}
rvddd vddd_in vddd 1

* master bias from the bench, 50 nA with 100 Mohm and 2 pF across it, as in whole_circuit.inc
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p

* clock, enable, boost, selects and margin through 1 kohm with 5 ns edges into boundary cells on vddd.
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
vsel0_source sel0_drive 0 pwl(0 0 4u 0 4.005u {vddd} 5u {vddd} 5.005u 0)
rsel0 sel0_drive sel0_pin 1k
xbufsel0 sel0_pin 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_1
vsel1_source sel1_drive 0 pwl(0 0 5u 0 5.005u {vddd} 6u {vddd} 6.005u 0)
rsel1 sel1_drive sel1_pin 1k
xbufsel1 sel1_pin 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_1
vsel2_source sel2_drive 0 pwl(0 0 6u 0 6.005u {vddd} 7u {vddd} 7.005u 0)
rsel2 sel2_drive sel2_pin 1k
xbufsel2 sel2_pin 0 0 vddd vddd sel2 sky130_fd_sc_hd__buf_1
vsel3_source sel3_drive 0 pwl(0 0 7u 0 7.005u {vddd} 8u {vddd} 8.005u 0)
rsel3 sel3_drive sel3_pin 1k
xbufsel3 sel3_pin 0 0 vddd vddd sel3 sky130_fd_sc_hd__buf_1
vsel4_source sel4_drive 0 pwl(0 0 8u 0 8.005u {vddd} 9u {vddd} 9.005u 0)
rsel4 sel4_drive sel4_pin 1k
xbufsel4 sel4_pin 0 0 vddd vddd sel4 sky130_fd_sc_hd__buf_1
vsel5_source sel5_drive 0 pwl(0 0 9u 0 9.005u {vddd} 10u {vddd} 10.005u 0)
rsel5 sel5_drive sel5_pin 1k
xbufsel5 sel5_pin 0 0 vddd vddd sel5 sky130_fd_sc_hd__buf_1
vsel6_source sel6_drive 0 pwl(0 0 10u 0 10.005u {vddd} 11u {vddd} 11.005u 0)
rsel6 sel6_drive sel6_pin 1k
xbufsel6 sel6_pin 0 0 vddd vddd sel6 sky130_fd_sc_hd__buf_1
vsel7_source sel7_drive 0 pwl(0 0 11u 0 11.005u {vddd} 12u {vddd} 12.005u 0)
rsel7 sel7_drive sel7_pin 1k
xbufsel7 sel7_pin 0 0 vddd vddd sel7 sky130_fd_sc_hd__buf_1
vsel8_source sel8_drive 0 pwl(0 0 12u 0 12.005u {vddd} 13u {vddd} 13.005u 0)
rsel8 sel8_drive sel8_pin 1k
xbufsel8 sel8_pin 0 0 vddd vddd sel8 sky130_fd_sc_hd__buf_1
vsel9_source sel9_drive 0 pwl(0 0 13u 0 13.005u {vddd} 14u {vddd} 14.005u 0)
rsel9 sel9_drive sel9_pin 1k
xbufsel9 sel9_pin 0 0 vddd vddd sel9 sky130_fd_sc_hd__buf_1
vsel10_source sel10_drive 0 pwl(0 0 14u 0 14.005u {vddd} 15u {vddd} 15.005u 0)
rsel10 sel10_drive sel10_pin 1k
xbufsel10 sel10_pin 0 0 vddd vddd sel10 sky130_fd_sc_hd__buf_1
vsel11_source sel11_drive 0 pwl(0 0 15u 0 15.005u {vddd} 16u {vddd} 16.005u 0)
rsel11 sel11_drive sel11_pin 1k
xbufsel11 sel11_pin 0 0 vddd vddd sel11 sky130_fd_sc_hd__buf_1
vsel12_source sel12_drive 0 pwl(0 0 16u 0 16.005u {vddd} 17u {vddd} 17.005u 0)
rsel12 sel12_drive sel12_pin 1k
xbufsel12 sel12_pin 0 0 vddd vddd sel12 sky130_fd_sc_hd__buf_1
vsel13_source sel13_drive 0 pwl(0 0 17u 0 17.005u {vddd} 18u {vddd} 18.005u 0)
rsel13 sel13_drive sel13_pin 1k
xbufsel13 sel13_pin 0 0 vddd vddd sel13 sky130_fd_sc_hd__buf_1
vsel14_source sel14_drive 0 pwl(0 0 18u 0 18.005u {vddd} 19u {vddd} 19.005u 0)
rsel14 sel14_drive sel14_pin 1k
xbufsel14 sel14_pin 0 0 vddd vddd sel14 sky130_fd_sc_hd__buf_1
vsel15_source sel15_drive 0 pwl(0 0 19u 0 19.005u {vddd} 20u {vddd} 20.005u 0)
rsel15 sel15_drive sel15_pin 1k
xbufsel15 sel15_pin 0 0 vddd vddd sel15 sky130_fd_sc_hd__buf_1
vmargin_source margin_drive 0 0
rmargin margin_drive margin_pin 1k
xbufmargin margin_pin 0 0 vddd vddd margin sky130_fd_sc_hd__buf_1

* bias, swing control, wordline level, drivers and wire estimates, wired as tools/write_core.py wires rom_core.
* These blocks, and the comparators that stand in for the other columns, are not drawn, so the deck takes their
* schematics itself and the sign-off lists the column alone
.include $ROOT/cells/bias.spice
.include $ROOT/cells/swing_ctrl.spice
.include $ROOT/cells/wl_level.spice
.include $ROOT/cells/wl_driver.spice
.include $ROOT/cells/sense_comparator.spice

xbias ibias isw irep vbd en vdda 0 bias
xswing ibias isw en boost vbp vrep vrep vdda 0 swing_ctrl
xlevel ibias irep en vwl push push vdda 0 wl_level
xrow0 sel0 vwl wl0 vdda 0 wl_driver
cwirewl0 wl0 0 100f
xrow1 sel1 vwl wl1 vdda 0 wl_driver
cwirewl1 wl1 0 100f
xrow2 sel2 vwl wl2 vdda 0 wl_driver
cwirewl2 wl2 0 100f
xrow3 sel3 vwl wl3 vdda 0 wl_driver
cwirewl3 wl3 0 100f
xrow4 sel4 vwl wl4 vdda 0 wl_driver
cwirewl4 wl4 0 100f
xrow5 sel5 vwl wl5 vdda 0 wl_driver
cwirewl5 wl5 0 100f
xrow6 sel6 vwl wl6 vdda 0 wl_driver
cwirewl6 wl6 0 100f
xrow7 sel7 vwl wl7 vdda 0 wl_driver
cwirewl7 wl7 0 100f
xrow8 sel8 vwl wl8 vdda 0 wl_driver
cwirewl8 wl8 0 100f
xrow9 sel9 vwl wl9 vdda 0 wl_driver
cwirewl9 wl9 0 100f
xrow10 sel10 vwl wl10 vdda 0 wl_driver
cwirewl10 wl10 0 100f
xrow11 sel11 vwl wl11 vdda 0 wl_driver
cwirewl11 wl11 0 100f
xrow12 sel12 vwl wl12 vdda 0 wl_driver
cwirewl12 wl12 0 100f
xrow13 sel13 vwl wl13 vdda 0 wl_driver
cwirewl13 wl13 0 100f
xrow14 sel14 vwl wl14 vdda 0 wl_driver
cwirewl14 wl14 0 100f
xrow15 sel15 vwl wl15 vdda 0 wl_driver
cwirewl15 wl15 0 100f
xmarginrow margin vwl mwl vdda 0 wl_driver
cwiremwl mwl 0 100f
cwirevwl vwl 0 40f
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

.control
set num_threads=1
save v(blone) v(rblone) v(blzero) v(rblzero) v(doutone) v(doutzero) v(ibias) v(vwl) v(vdda) v(clk)
* the converter's clocked latch needs a step of 2 ns or less (doc/design_notes.rst)
tran 10n 21.95u 0 2n
* waveforms for the datasheet, into the run folder
write column.raw v(blone) v(rblone) v(blzero) v(rblzero) v(clk) v(vwl)
let one = v(rblone) - v(blone)
let zero = v(blzero) - v(rblzero)
let worst = vector(32)
meas tran supply find v(vdda) at=4.998u
let bit_errors = 0
meas tran one_r0 find one at=4.998u
meas tran zero_r0 find zero at=4.998u
meas tran dout_one_r0 find v(doutone) at=5.9u
meas tran dout_zero_r0 find v(doutzero) at=5.9u
let worst[0] = one_r0
let worst[1] = zero_r0
let bit_errors = bit_errors + (dout_one_r0 lt supply / 2) + (dout_zero_r0 gt supply / 2)
meas tran one_r1 find one at=5.998u
meas tran zero_r1 find zero at=5.998u
meas tran dout_one_r1 find v(doutone) at=6.9u
meas tran dout_zero_r1 find v(doutzero) at=6.9u
let worst[2] = one_r1
let worst[3] = zero_r1
let bit_errors = bit_errors + (dout_one_r1 lt supply / 2) + (dout_zero_r1 gt supply / 2)
meas tran one_r2 find one at=6.998u
meas tran zero_r2 find zero at=6.998u
meas tran dout_one_r2 find v(doutone) at=7.9u
meas tran dout_zero_r2 find v(doutzero) at=7.9u
let worst[4] = one_r2
let worst[5] = zero_r2
let bit_errors = bit_errors + (dout_one_r2 lt supply / 2) + (dout_zero_r2 gt supply / 2)
meas tran one_r3 find one at=7.998u
meas tran zero_r3 find zero at=7.998u
meas tran dout_one_r3 find v(doutone) at=8.9u
meas tran dout_zero_r3 find v(doutzero) at=8.9u
let worst[6] = one_r3
let worst[7] = zero_r3
let bit_errors = bit_errors + (dout_one_r3 lt supply / 2) + (dout_zero_r3 gt supply / 2)
meas tran one_r4 find one at=8.998u
meas tran zero_r4 find zero at=8.998u
meas tran dout_one_r4 find v(doutone) at=9.9u
meas tran dout_zero_r4 find v(doutzero) at=9.9u
let worst[8] = one_r4
let worst[9] = zero_r4
let bit_errors = bit_errors + (dout_one_r4 lt supply / 2) + (dout_zero_r4 gt supply / 2)
meas tran one_r5 find one at=9.998u
meas tran zero_r5 find zero at=9.998u
meas tran dout_one_r5 find v(doutone) at=10.9u
meas tran dout_zero_r5 find v(doutzero) at=10.9u
let worst[10] = one_r5
let worst[11] = zero_r5
let bit_errors = bit_errors + (dout_one_r5 lt supply / 2) + (dout_zero_r5 gt supply / 2)
meas tran one_r6 find one at=10.998u
meas tran zero_r6 find zero at=10.998u
meas tran dout_one_r6 find v(doutone) at=11.9u
meas tran dout_zero_r6 find v(doutzero) at=11.9u
let worst[12] = one_r6
let worst[13] = zero_r6
let bit_errors = bit_errors + (dout_one_r6 lt supply / 2) + (dout_zero_r6 gt supply / 2)
meas tran one_r7 find one at=11.998u
meas tran zero_r7 find zero at=11.998u
meas tran dout_one_r7 find v(doutone) at=12.9u
meas tran dout_zero_r7 find v(doutzero) at=12.9u
let worst[14] = one_r7
let worst[15] = zero_r7
let bit_errors = bit_errors + (dout_one_r7 lt supply / 2) + (dout_zero_r7 gt supply / 2)
meas tran one_r8 find one at=12.998u
meas tran zero_r8 find zero at=12.998u
meas tran dout_one_r8 find v(doutone) at=13.9u
meas tran dout_zero_r8 find v(doutzero) at=13.9u
let worst[16] = one_r8
let worst[17] = zero_r8
let bit_errors = bit_errors + (dout_one_r8 lt supply / 2) + (dout_zero_r8 gt supply / 2)
meas tran one_r9 find one at=13.998u
meas tran zero_r9 find zero at=13.998u
meas tran dout_one_r9 find v(doutone) at=14.9u
meas tran dout_zero_r9 find v(doutzero) at=14.9u
let worst[18] = one_r9
let worst[19] = zero_r9
let bit_errors = bit_errors + (dout_one_r9 lt supply / 2) + (dout_zero_r9 gt supply / 2)
meas tran one_r10 find one at=14.998u
meas tran zero_r10 find zero at=14.998u
meas tran dout_one_r10 find v(doutone) at=15.9u
meas tran dout_zero_r10 find v(doutzero) at=15.9u
let worst[20] = one_r10
let worst[21] = zero_r10
let bit_errors = bit_errors + (dout_one_r10 lt supply / 2) + (dout_zero_r10 gt supply / 2)
meas tran one_r11 find one at=15.998u
meas tran zero_r11 find zero at=15.998u
meas tran dout_one_r11 find v(doutone) at=16.9u
meas tran dout_zero_r11 find v(doutzero) at=16.9u
let worst[22] = one_r11
let worst[23] = zero_r11
let bit_errors = bit_errors + (dout_one_r11 lt supply / 2) + (dout_zero_r11 gt supply / 2)
meas tran one_r12 find one at=16.998u
meas tran zero_r12 find zero at=16.998u
meas tran dout_one_r12 find v(doutone) at=17.9u
meas tran dout_zero_r12 find v(doutzero) at=17.9u
let worst[24] = one_r12
let worst[25] = zero_r12
let bit_errors = bit_errors + (dout_one_r12 lt supply / 2) + (dout_zero_r12 gt supply / 2)
meas tran one_r13 find one at=17.998u
meas tran zero_r13 find zero at=17.998u
meas tran dout_one_r13 find v(doutone) at=18.9u
meas tran dout_zero_r13 find v(doutzero) at=18.9u
let worst[26] = one_r13
let worst[27] = zero_r13
let bit_errors = bit_errors + (dout_one_r13 lt supply / 2) + (dout_zero_r13 gt supply / 2)
meas tran one_r14 find one at=18.998u
meas tran zero_r14 find zero at=18.998u
meas tran dout_one_r14 find v(doutone) at=19.9u
meas tran dout_zero_r14 find v(doutzero) at=19.9u
let worst[28] = one_r14
let worst[29] = zero_r14
let bit_errors = bit_errors + (dout_one_r14 lt supply / 2) + (dout_zero_r14 gt supply / 2)
meas tran one_r15 find one at=19.998u
meas tran zero_r15 find zero at=19.998u
meas tran dout_one_r15 find v(doutone) at=20.9u
meas tran dout_zero_r15 find v(doutzero) at=20.9u
let worst[30] = one_r15
let worst[31] = zero_r15
let bit_errors = bit_errors + (dout_one_r15 lt supply / 2) + (dout_zero_r15 gt supply / 2)
meas tran vbn_first find v(ibias) at=4.998u
meas tran vbn_last find v(ibias) at=19.998u
meas tran vwl_first find v(vwl) at=4.498u
meas tran vwl_last find v(vwl) at=19.498u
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
* drift of the bias line and of the wordline rail from the first row's read to the last
let vbn_drift_mv = (vbn_first - vbn_last) * 1000
let wordline_drift_mv = (vwl_first - vwl_last) * 1000
print vbn_drift_mv wordline_drift_mv
print bit_errors
let differential_mv = vecmin(worst) * 1000
print differential_mv
.endc
.end
