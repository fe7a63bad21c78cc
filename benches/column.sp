wilrom one column read through every row: a 1 and a 0 in each, with the schematic bias, wordline level and drivers
* xone has every cell programmed and reads 1 in every row, xzero has none and reads 0. Rows are selected in turn
* from 4 us as the sequencer walks them after EN at 0.97 us, with the margin row held low. The other fourteen
* columns of rom_core are stood in for by their loads on the shared nets, so that the bias lines, the swing loop
* and the wordline rail see what they see in the array.
.param vdd=1.8 vddd=1.8

* the blocks around the column and the other columns' comparators are not drawn, so the deck takes their
* schematics itself and the sign-off lists the column alone
.include $ROOT/cells/bias.spice
.include $ROOT/cells/swing_ctrl.spice
.include $ROOT/cells/wl_level.spice
.include $ROOT/cells/row_clock.spice
.include $ROOT/cells/wl_driver.spice
.include $ROOT/cells/sense_comparator.spice

.include $ROOT/benches/column_read.inc
.end
