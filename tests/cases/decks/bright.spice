transfer of the bright range
Vdd vdd 0 {vdd}
