wilrom wakes: a full read, a read cut short by EN, and a full read again a few microseconds later
.include $ROOT/build/checkerboard/rom_core.spice
.include $ROOT/benches/whole_circuit.inc
.param vdd=1.8 vddd=1.8 en_at=0.97u test_level=0 vote_level=0

* the first read starts 30 ns before a CLK edge, the least settling before the first sense. The second falls
* with row 3 selected, and the third starts 2.73 us later, 30 ns after an edge, so its words come latest
ven_source en_drive 0 pwl(0 0 0.97u 0 0.975u {vddd} 22.5u {vddd} 22.505u 0 23.97u 0 23.975u {vddd} 30.3u {vddd} 30.305u 0 33.03u 0 33.035u {vddd})

.control
set num_threads=1
save v(vdda) v(ibias) v(xcore.vrep) v(en_pad) v(clk_pad) i(vdda_source) i(vddd_source)
esave en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 addr3 addr2 addr1 addr0 sig15 sig14 sig13 sig12 sig11 sig10 sig9 sig8 sig7 sig6 sig5 sig4 sig3 sig2 sig1 sig0
tran 10n 55.6u 0 10n
* waveforms for the datasheet, into the run folder
write wake.raw i(vdda_source) i(vddd_source) v(en_pad) v(clk_pad)

* vbn against its long-sleep level, at the edge that raises each wake's first wordline
meas tran vbn_rest find v(ibias) at=0.9u
meas tran vbn_first find v(ibias) at=3.999u
meas tran vbn_cut find v(ibias) at=26.999u
meas tran vbn_again find v(ibias) at=36.999u
let vbn_error_pct = 100 * abs(vbn_first - vbn_rest) / vbn_rest
print vbn_error_pct
let vbn_error_pct = 100 * abs(vbn_cut - vbn_rest) / vbn_rest
print vbn_error_pct
let vbn_error_pct = 100 * abs(vbn_again - vbn_rest) / vbn_rest
print vbn_error_pct

* replica swing at the first and last sense edge of both full reads
let replica_drop = v(vdda) - v(xcore.vrep)
meas tran swing_first find replica_drop at=4.998u
meas tran swing_first_again find replica_drop at=37.998u
meas tran swing_last find replica_drop at=19.998u
meas tran swing_last_again find replica_drop at=52.998u
let swing_mv = swing_first * 1000
print swing_mv
let swing_mv = swing_first_again * 1000
print swing_mv
let swing_last_mv = swing_last * 1000
print swing_last_mv
let swing_last_mv = swing_last_again * 1000
print swing_last_mv
eprvcd en clk valid done data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 addr3 addr2 addr1 addr0 sig15 sig14 sig13 sig12 sig11 sig10 sig9 sig8 sig7 sig6 sig5 sig4 sig3 sig2 sig1 sig0 > wilrom_seq.vcd
.endc
.end
