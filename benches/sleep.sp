wilrom power-down current, EN held low with CLK running
.include $ROOT/build/checkerboard/rom_core.spice
.include $ROOT/benches/whole_circuit.inc
.param vdd=1.8 vddd=1.8 en_at=100u test_level=0
ven_source en_drive 0 0

.control
set num_threads=1
save i(vdda_source) i(vddd_source)
tran 10n 12u 0 10n
meas tran analog_avg avg i(vdda_source) from=4u to=12u
meas tran boundary_avg avg i(vddd_source) from=4u to=12u
let supply_current_na = -analog_avg * 1e9
let boundary_current_na = -boundary_avg * 1e9
print supply_current_na
print boundary_current_na
.endc
.end
