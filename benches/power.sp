wilrom active supply current over a single read of the checkerboard, sequencer at transistor level
.include $ROOT/build/checkerboard/rom_core.spice
.include $ROOT/build/seq/wilrom_seq.spice
.include $ROOT/benches/whole_circuit_gates.inc
.param vdd=1.8 vddd=1.8 en_at=0.97u test_level=0 vote_level=0

* the kit's flops at transistor level need a tighter charge tolerance: with the default one, step bit 0 of the
* sequencer fell and rose again before the second clock edge and the read ran one edge late. 1e-15 with KLU
* gave the same edges as 1e-16 to 5.5 us at a third of the run time
.option chgtol=1e-15 klu

.control
set num_threads=1
save i(vdda_source) i(vddd_source) i(vsequencer_source)
esave en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3
+ data2 data1 data0 addr3 addr2 addr1 addr0 sig15 sig14 sig13 sig12 sig11 sig10 sig9 sig8 sig7 sig6 sig5 sig4
+ sig3 sig2 sig1 sig0 sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d
+ sel12_d sel13_d sel14_d sel15_d margin_d ana_en_d boost_d
tran 10n 23u 0 10n

* from EN rising to word 15 latched
meas tran analog_avg avg i(vdda_source) from=0.97u to=21u
meas tran boundary_avg avg i(vddd_source) from=0.97u to=21u
meas tran sequencer_avg avg i(vsequencer_source) from=0.97u to=21u
let supply_current_ua = -(analog_avg + boundary_avg + sequencer_avg) * 1e6
let digital_current_ua = -(boundary_avg + sequencer_avg) * 1e6
let sequencer_current_ua = -sequencer_avg * 1e6
print supply_current_ua
print digital_current_ua
print sequencer_current_ua
eprvcd en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3
+ data2 data1 data0 addr3 addr2 addr1 addr0 sig15 sig14 sig13 sig12 sig11 sig10 sig9 sig8 sig7 sig6 sig5 sig4
+ sig3 sig2 sig1 sig0 sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d
+ sel12_d sel13_d sel14_d sel15_d margin_d ana_en_d boost_d > wilrom_seq.vcd
.endc
.end
