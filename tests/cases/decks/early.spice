transfer with a latch set early
Vdd vdd 0 {vdd}
