* supplies, 1 ohm each
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 1
vddd_source vddd_in 0 {vddd}
rvddd vddd_in vddd 1

* master bias from the bench, 50 nA with 100 Mohm and 2 pF across it
ibias_source 0 ibias 50n
rbias_shunt ibias 0 100meg
cbias_shunt ibias 0 2p

* clock, enable, test and vote through 1 kohm with 5 ns edges; each deck draws its own en_drive
vclk_source clk_drive 0 pulse(0 {vddd} 0 5n 5n 495n 1u)
rclk clk_drive clk_pin 1k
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
xbufdout0 dout0 0 0 vddd vddd dout0_pad sky130_fd_sc_hd__buf_1
xbufdout1 dout1 0 0 vddd vddd dout1_pad sky130_fd_sc_hd__buf_1
xbufdout2 dout2 0 0 vddd vddd dout2_pad sky130_fd_sc_hd__buf_1
xbufdout3 dout3 0 0 vddd vddd dout3_pad sky130_fd_sc_hd__buf_1
xbufdout4 dout4 0 0 vddd vddd dout4_pad sky130_fd_sc_hd__buf_1
xbufdout5 dout5 0 0 vddd vddd dout5_pad sky130_fd_sc_hd__buf_1
xbufdout6 dout6 0 0 vddd vddd dout6_pad sky130_fd_sc_hd__buf_1
xbufdout7 dout7 0 0 vddd vddd dout7_pad sky130_fd_sc_hd__buf_1
xbufdout8 dout8 0 0 vddd vddd dout8_pad sky130_fd_sc_hd__buf_1
xbufdout9 dout9 0 0 vddd vddd dout9_pad sky130_fd_sc_hd__buf_1
xbufdout10 dout10 0 0 vddd vddd dout10_pad sky130_fd_sc_hd__buf_1
xbufdout11 dout11 0 0 vddd vddd dout11_pad sky130_fd_sc_hd__buf_1
xbufdout12 dout12 0 0 vddd vddd dout12_pad sky130_fd_sc_hd__buf_1
xbufdout13 dout13 0 0 vddd vddd dout13_pad sky130_fd_sc_hd__buf_1
xbufdout14 dout14 0 0 vddd vddd dout14_pad sky130_fd_sc_hd__buf_1
xbufdout15 dout15 0 0 vddd vddd dout15_pad sky130_fd_sc_hd__buf_1

* read path. The array holds one copy, so the copy enables drive nothing
xcore ibias ana_en boost clk_core margin sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdda 0 rom_core

* KLU: the same bits, signature and current (9.0264 uA) as the default solver for the checkerboard read at tt,
* at about 0.7 of the CPU time (design notes, Sign-off time)
.option klu

* sequencer in Icarus
atologic [en_pad clk_pad test_pad vote_pad dout15_pad dout14_pad dout13_pad dout12_pad dout11_pad dout10_pad dout9_pad dout8_pad dout7_pad dout6_pad dout5_pad dout4_pad dout3_pad dout2_pad dout1_pad dout0_pad] [en clk test vote dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] to_logic
asequencer [en clk test vote dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d cen2_d cen1_d cen0_d margin_d ana_en_d boost_d data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 addr3 addr2 addr1 addr0 copy1 copy0 valid done sig15 sig14 sig13 sig12 sig11 sig10 sig9 sig8 sig7 sig6 sig5 sig4 sig3 sig2 sig1 sig0] wilrom_seq
* delay=12n: the sequencer's clock-to-output delay, kept longer than the 10 ns step limit of every deck that
* includes this file, so that ngspice never has to cut back a step that Icarus has already run past (d_cosim
* truncates the step when an output comes more than delay before the step's end, and a retry that then fails
* lands before the clock edge: the shim's 'time reversal' error). SEL arrives about 13 ns after CLK, later
* than a kit flop would move it; the wordline drivers change rows only after the master has cut its input
* pair whichever comes first, and the power bench runs the sequencer's gates with their own timing
.model wilrom_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wilrom_seq.vvp"] delay=12n
atoanalog [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d margin_d ana_en_d boost_d] [sel0_logic sel1_logic sel2_logic sel3_logic sel4_logic sel5_logic sel6_logic sel7_logic sel8_logic sel9_logic sel10_logic sel11_logic sel12_logic sel13_logic sel14_logic sel15_logic margin_logic ana_en_logic boost_logic] to_analog
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
