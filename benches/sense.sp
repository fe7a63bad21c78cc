wilrom bitline-to-reference differential at the sense edge, every row with a 1 and a 0
.include $ROOT/build/checkerboard/rom_core.spice
.include $ROOT/benches/whole_circuit.inc
.param vdd=1.8 vddd=1.8 en_at=0.97u test_level=0
ven_source en_drive 0 pwl(0 0 {en_at} 0 {en_at+5n} {vddd})

.control
set num_threads=1
save v(xcore.bl0) v(xcore.rbl0) v(xcore.bl1) v(xcore.rbl1) v(xcore.vwl)
tran 10n 21u 0 10n
let column0 = v(xcore.rbl0) - v(xcore.bl0)
let column1 = v(xcore.rbl1) - v(xcore.bl1)
meas tran diff_r0_c0 find column0 at=4.998u
meas tran diff_r0_c1 find column1 at=4.998u
meas tran diff_r1_c0 find column0 at=5.998u
meas tran diff_r1_c1 find column1 at=5.998u
meas tran diff_r2_c0 find column0 at=6.998u
meas tran diff_r2_c1 find column1 at=6.998u
meas tran diff_r3_c0 find column0 at=7.998u
meas tran diff_r3_c1 find column1 at=7.998u
meas tran diff_r4_c0 find column0 at=8.998u
meas tran diff_r4_c1 find column1 at=8.998u
meas tran diff_r5_c0 find column0 at=9.998u
meas tran diff_r5_c1 find column1 at=9.998u
meas tran diff_r6_c0 find column0 at=10.998u
meas tran diff_r6_c1 find column1 at=10.998u
meas tran diff_r7_c0 find column0 at=11.998u
meas tran diff_r7_c1 find column1 at=11.998u
meas tran diff_r8_c0 find column0 at=12.998u
meas tran diff_r8_c1 find column1 at=12.998u
meas tran diff_r9_c0 find column0 at=13.998u
meas tran diff_r9_c1 find column1 at=13.998u
meas tran diff_r10_c0 find column0 at=14.998u
meas tran diff_r10_c1 find column1 at=14.998u
meas tran diff_r11_c0 find column0 at=15.998u
meas tran diff_r11_c1 find column1 at=15.998u
meas tran diff_r12_c0 find column0 at=16.998u
meas tran diff_r12_c1 find column1 at=16.998u
meas tran diff_r13_c0 find column0 at=17.998u
meas tran diff_r13_c1 find column1 at=17.998u
meas tran diff_r14_c0 find column0 at=18.998u
meas tran diff_r14_c1 find column1 at=18.998u
meas tran diff_r15_c0 find column0 at=19.998u
meas tran diff_r15_c1 find column1 at=19.998u
let worst = vector(32)
let worst[0] = -diff_r0_c0
let worst[1] = diff_r0_c1
let worst[2] = diff_r1_c0
let worst[3] = -diff_r1_c1
let worst[4] = -diff_r2_c0
let worst[5] = diff_r2_c1
let worst[6] = diff_r3_c0
let worst[7] = -diff_r3_c1
let worst[8] = -diff_r4_c0
let worst[9] = diff_r4_c1
let worst[10] = diff_r5_c0
let worst[11] = -diff_r5_c1
let worst[12] = -diff_r6_c0
let worst[13] = diff_r6_c1
let worst[14] = diff_r7_c0
let worst[15] = -diff_r7_c1
let worst[16] = -diff_r8_c0
let worst[17] = diff_r8_c1
let worst[18] = diff_r9_c0
let worst[19] = -diff_r9_c1
let worst[20] = -diff_r10_c0
let worst[21] = diff_r10_c1
let worst[22] = diff_r11_c0
let worst[23] = -diff_r11_c1
let worst[24] = -diff_r12_c0
let worst[25] = diff_r12_c1
let worst[26] = diff_r13_c0
let worst[27] = -diff_r13_c1
let worst[28] = -diff_r14_c0
let worst[29] = diff_r14_c1
let worst[30] = diff_r15_c0
let worst[31] = -diff_r15_c1
let differential_mv = vecmin(worst) * 1000
print differential_mv
meas tran vwl_mv find v(xcore.vwl) at=5.498u
let wordline_mv = vwl_mv * 1000
print wordline_mv
.endc
.end
