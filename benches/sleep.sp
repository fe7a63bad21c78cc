wilrom power-down current, EN held low with CLK running
.include $ROOT/build/checkerboard/rom_core.spice
.include $ROOT/build/seq/wilrom_seq.spice
.include $ROOT/benches/whole_circuit_gates.inc
.param vdd=1.8 vddd=1.8 en_at=100u test_level=0 vote_level=0

* no flop switches in sleep, so the power bench's tight charge tolerance is left out here
* KLU and a 10 ns step limit: 1.8625 against 1.8637 nA with 5 ns and the default solver at tt, at half the
* analysis time (design notes, Sign-off time)
.option klu

.control
set num_threads=1
save i(vdda_source) i(vddd_source) i(vsequencer_source)
tran 10n 12u 0 10n
meas tran analog_avg avg i(vdda_source) from=4u to=12u
meas tran boundary_avg avg i(vddd_source) from=4u to=12u
meas tran sequencer_avg avg i(vsequencer_source) from=4u to=12u
let supply_current_na = -analog_avg * 1e9
let digital_current_na = -(boundary_avg + sequencer_avg) * 1e9
let sequencer_current_na = -sequencer_avg * 1e9
print supply_current_na
print digital_current_na
print sequencer_current_na
.endc
.end
