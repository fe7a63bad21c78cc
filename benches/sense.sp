wilrom bitline-to-reference differential at the sense edge, every row with a 1 and a 0
* one column with its drivers and bias, read as the column bench reads it, with every block a library cell
.param vdd=1.8 vddd=1.8

.include $ROOT/benches/column_read.inc
.end
