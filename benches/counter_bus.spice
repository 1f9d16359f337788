Gray counter through d_cosim and the bus buffers, one integration

.include benches/frame_drive.spice
.include benches/gray_bus.spice
.options method=gear

vsupply vdd 0 {vdd}
xframe clk st_int rst_n 0 frame_drive
xbus clk st_int rst_n g0 g1 g2 g3 g4 g5 g6 g7 blank vdd 0 gray_bus

* BUS WIRING
xload0 g0 0 cparasitic c=20f
xload1 g1 0 cparasitic c=20f
xload2 g2 0 cparasitic c=20f
xload3 g3 0 cparasitic c=20f
xload4 g4 0 cparasitic c=20f
xload5 g5 0 cparasitic c=20f
xload6 g6 0 cparasitic c=20f
xload7 g7 0 cparasitic c=20f
xloadb blank 0 cparasitic c=20f

.control
save vdd g0 g1 g2 g3 g4 g5 g6 g7 blank
tran 10n 26.5u
linearize vdd g0 g1 g2 g3 g4 g5 g6 g7 blank

* SAMPLES
* Sample times are in ns from the start of the deck. st_int falls at 250 ns, so each expected
* code is round((time - 250 ns) / 100 ns). Blank rises at 25.8 us and the bus then holds 255.
let sample_ns = vector(20)
compose sample_ns values 50 150 250 350 450 550 6550 6650 12810 12890 12950 12990 13010 13150 25650 25710 25790 25850 26000 26400
let code_expected = vector(20)
compose code_expected values 255 0 0 1 2 3 63 64 126 126 127 127 128 129 254 255 255 255 255 255
let blank_expected = vector(20)
compose blank_expected values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1

* DECODE AND COMPARE
* linearize keeps the 10 ns step of tran, so a sample at t ns has the index t / 10.
let bus_errors = 0
let blank_errors = 0
let n = 0
while n lt length(sample_ns)
  let index = sample_ns[n] / 10
  let half = vdd[index] / 2
  let bit = g7[index] gt half
  let code = 128 * bit
  let bit = abs((g6[index] gt half) - bit)
  let code = code + 64 * bit
  let bit = abs((g5[index] gt half) - bit)
  let code = code + 32 * bit
  let bit = abs((g4[index] gt half) - bit)
  let code = code + 16 * bit
  let bit = abs((g3[index] gt half) - bit)
  let code = code + 8 * bit
  let bit = abs((g2[index] gt half) - bit)
  let code = code + 4 * bit
  let bit = abs((g1[index] gt half) - bit)
  let code = code + 2 * bit
  let bit = abs((g0[index] gt half) - bit)
  let code = code + bit
  let level = blank[index] gt half
  let sample_time = sample_ns[n]
  let expected = code_expected[n]
  if code ne expected
    let bus_errors = bus_errors + 1
    echo "bus at $&sample_time ns reads $&code, not $&expected"
  end
  if level ne blank_expected[n]
    let blank_errors = blank_errors + 1
    echo "blank at $&sample_time ns reads $&level"
  end
  let n = n + 1
end
print bus_errors
print blank_errors
.endc
