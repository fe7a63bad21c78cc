wilrom wake and read of the unique pattern, EN just before a CLK rising edge
.include $ROOT/build/unique/rom_core.spice
.include $ROOT/benches/whole_circuit.inc
.param vdd=1.8 vddd=1.8 en_at=0.97u test_level=0 vote_level=0
ven_source en_drive 0 pwl(0 0 {en_at} 0 {en_at+5n} {vddd})

.control
set num_threads=1
save i(vdda_source) i(vddd_source)
esave en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 addr3 addr2 addr1 addr0 sig15 sig14 sig13 sig12 sig11 sig10 sig9 sig8 sig7 sig6 sig5 sig4 sig3 sig2 sig1 sig0
tran 10n 23u 0 10n
eprvcd en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 addr3 addr2 addr1 addr0 sig15 sig14 sig13 sig12 sig11 sig10 sig9 sig8 sig7 sig6 sig5 sig4 sig3 sig2 sig1 sig0 > wilrom_seq.vcd
.endc
.end
