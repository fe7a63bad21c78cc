wilrom wake to word 0, once with EN just before a CLK rising edge and once just after one
.include $ROOT/build/checkerboard/rom_core.spice
.include $ROOT/benches/whole_circuit.inc
.param vdd=1.8 vddd=1.8 en_at=0.97u en_off=7.3u en_at2=10.03u en_off2=30u test_level=0

.control
set num_threads=1
save v(vdda) v(xcore.vrep) v(en_pad) v(clk_pad) i(vdda_source) i(vddd_source)
esave en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 addr3 addr2 addr1 addr0
tran 10n 16.6u 0 2n
* waveforms for the datasheet, into the run folder
write wake.raw i(vdda_source) i(vddd_source) v(en_pad) v(clk_pad)
let replica_drop = v(vdda) - v(xcore.vrep)
meas tran swing_early find replica_drop at=4.998u
meas tran swing_late find replica_drop at=14.998u
let swing_mv = swing_early * 1000
print swing_mv
let swing_mv = swing_late * 1000
print swing_mv
eprvcd en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 addr3 addr2 addr1 addr0 > wilrom_seq.vcd
.endc
.end
