wilrom margin read with TEST high, word 1 bit 0 drawn at half width and word 13 bit 12 at 0.6 um
.include $ROOT/build/margin/rom_core.spice
.include $ROOT/benches/whole_circuit.inc
.param vdd=1.8 vddd=1.8 en_at=0.97u test_level=1 vote_level=0
ven_source en_drive 0 pwl(0 0 {en_at} 0 {en_at+5n} {vddd})

.control
set num_threads=1
save i(vdda_source) i(vddd_source)
esave en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 addr3 addr2 addr1 addr0
tran 10n 23u 0 10n
eprvcd en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 addr3 addr2 addr1 addr0 > wilrom_seq.vcd
.endc
.end
