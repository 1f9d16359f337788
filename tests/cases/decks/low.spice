transfer of the low range
Vdd vdd 0 {vdd}
* counter library at $ROOT/build
