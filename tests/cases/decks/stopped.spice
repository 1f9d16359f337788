transfer stopped at a trip
Vdd vdd 0 {vdd}
