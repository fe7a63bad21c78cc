* supplies, 1 ohm each; the sequencer has a VDDD source of its own so that its current can be told apart
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1
vddd_source vddd_in 0 {vddd}
rvddd vddd_in vddd 1
vsequencer_source sequencer_in 0 {vddd}
rsequencer sequencer_in vddd_sequencer 1

* master bias from the bench, 50 nA with 100 Mohm and 2 pF across it
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p

* clock, enable, test and vote through 1 kohm with 5 ns edges
vclk_source clk_drive 0 pulse(0 {vddd} 0 5n 5n 495n 1u)
rclk clk_drive clk_pin 1k
ven_source en_drive 0 pwl(0 0 {en_at} 0 {en_at+5n} {vddd})
ren en_drive en_pin 1k
vtest_source test_drive 0 pwl(0 0 {en_at} 0 {en_at+5n} {test_level*vddd})
rtest test_drive test_pin 1k
vvote_source vote_drive 0 pwl(0 0 {en_at} 0 {en_at+5n} {vote_level*vddd})
rvote vote_drive vote_pin 1k

* boundary cells on vddd
xbufclk clk_pin 0 0 vddd vddd clk_pad sky130_fd_sc_hd__buf_1
xbufen en_pin 0 0 vddd vddd en_pad sky130_fd_sc_hd__buf_1
xbuftest test_pin 0 0 vddd vddd test_pad sky130_fd_sc_hd__buf_1
xbufvote vote_pin 0 0 vddd vddd vote_pad sky130_fd_sc_hd__buf_1

xbufsel0 sel0_logic 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_1
xbufsel1 sel1_logic 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_1
xbufsel2 sel2_logic 0 0 vddd vddd sel2 sky130_fd_sc_hd__buf_1
xbufsel3 sel3_logic 0 0 vddd vddd sel3 sky130_fd_sc_hd__buf_1
xbufsel4 sel4_logic 0 0 vddd vddd sel4 sky130_fd_sc_hd__buf_1
xbufsel5 sel5_logic 0 0 vddd vddd sel5 sky130_fd_sc_hd__buf_1
xbufsel6 sel6_logic 0 0 vddd vddd sel6 sky130_fd_sc_hd__buf_1
xbufsel7 sel7_logic 0 0 vddd vddd sel7 sky130_fd_sc_hd__buf_1
xbufsel8 sel8_logic 0 0 vddd vddd sel8 sky130_fd_sc_hd__buf_1
xbufsel9 sel9_logic 0 0 vddd vddd sel9 sky130_fd_sc_hd__buf_1
xbufsel10 sel10_logic 0 0 vddd vddd sel10 sky130_fd_sc_hd__buf_1
xbufsel11 sel11_logic 0 0 vddd vddd sel11 sky130_fd_sc_hd__buf_1
xbufsel12 sel12_logic 0 0 vddd vddd sel12 sky130_fd_sc_hd__buf_1
xbufsel13 sel13_logic 0 0 vddd vddd sel13 sky130_fd_sc_hd__buf_1
xbufsel14 sel14_logic 0 0 vddd vddd sel14 sky130_fd_sc_hd__buf_1
xbufsel15 sel15_logic 0 0 vddd vddd sel15 sky130_fd_sc_hd__buf_1
xbufmargin margin_logic 0 0 vddd vddd margin sky130_fd_sc_hd__buf_1
xbufana_en ana_en_logic 0 0 vddd vddd ana_en sky130_fd_sc_hd__buf_1
* the read path's clock stops with ANA_EN, so that in sleep and after DONE only leakage is left on vddd
xgateclk clk_pad ana_en_logic 0 0 vddd vddd clk_core sky130_fd_sc_hd__and2_1
xbufboost boost_logic 0 0 vddd vddd boost sky130_fd_sc_hd__buf_1

* read path. The array holds one copy, so the copy enables drive nothing
xcore ibias ana_en boost clk_core margin sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 vdda 0 rom_core

* sequencer as kit standard cells at transistor level; each DOUT bit loads its cells directly
xsequencer en_pad clk_pad test_pad vote_pad dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5
+ dout4 dout3 dout2 dout1 dout0 sel15_logic sel14_logic sel13_logic sel12_logic sel11_logic sel10_logic
+ sel9_logic sel8_logic sel7_logic sel6_logic sel5_logic sel4_logic sel3_logic sel2_logic sel1_logic
+ sel0_logic cen2_logic cen1_logic cen0_logic margin_logic ana_en_logic boost_logic seq_data15 seq_data14 seq_data13 seq_data12 seq_data11
+ seq_data10 seq_data9 seq_data8 seq_data7 seq_data6 seq_data5 seq_data4 seq_data3 seq_data2 seq_data1
+ seq_data0 seq_addr3 seq_addr2 seq_addr1 seq_addr0 seq_copy1 seq_copy0 seq_valid seq_done seq_sig15 seq_sig14 seq_sig13 seq_sig12
+ seq_sig11 seq_sig10 seq_sig9 seq_sig8 seq_sig7 seq_sig6 seq_sig5 seq_sig4 seq_sig3 seq_sig2 seq_sig1
+ seq_sig0 vddd_sequencer 0 wilrom_seq

* outputs observed as digital nodes for the trace, and nothing else
aobserve [ en_pad clk_pad seq_valid seq_done seq_data15 seq_data14 seq_data13 seq_data12 seq_data11 seq_data10
+ seq_data9 seq_data8 seq_data7 seq_data6 seq_data5 seq_data4 seq_data3 seq_data2 seq_data1 seq_data0
+ seq_addr3 seq_addr2 seq_addr1 seq_addr0 seq_copy1 seq_copy0 seq_sig15 seq_sig14 seq_sig13 seq_sig12 seq_sig11 seq_sig10 seq_sig9
+ seq_sig8 seq_sig7 seq_sig6 seq_sig5 seq_sig4 seq_sig3 seq_sig2 seq_sig1 seq_sig0 sel0_logic sel1_logic
+ sel2_logic sel3_logic sel4_logic sel5_logic sel6_logic sel7_logic sel8_logic sel9_logic sel10_logic
+ sel11_logic sel12_logic sel13_logic sel14_logic sel15_logic cen0_logic cen1_logic cen2_logic margin_logic ana_en_logic boost_logic ]
+ [ en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3
+ data2 data1 data0 addr3 addr2 addr1 addr0 copy1 copy0 sig15 sig14 sig13 sig12 sig11 sig10 sig9 sig8 sig7 sig6 sig5 sig4
+ sig3 sig2 sig1 sig0 sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d
+ sel12_d sel13_d sel14_d sel15_d cen0_d cen1_d cen2_d margin_d ana_en_d boost_d ] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}
