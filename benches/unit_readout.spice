column_sense reading four memory rows on three coupled bit lines, and a line with 15 idle stacks

Vdd vdd 0 {vdd}

* GRAY BUS LINES
* rows 0 to 3 hold 101, 010, 111 and 000 on lines 0, 1 and 2
Vd0 d0_src 0 pwl(0 {vdd} 50n {vdd} 50.3n 0 150n 0 150.3n {vdd} 250n {vdd} 250.3n 0)
Vd1 d1_src 0 pwl(0 0 50n 0 50.3n {vdd} 250n {vdd} 250.3n 0)
Vd2 d2_src 0 pwl(0 {vdd} 50n {vdd} 50.3n 0 150n 0 150.3n {vdd} 250n {vdd} 250.3n 0)
Vdi di_src 0 {vdd}
Rd0 d0_src d0_in 1k
Rd1 d1_src d1_in 1k
Rd2 d2_src d2_in 1k
Rdi di_src di_in 1k
Xbuf0 d0 d0_in vdd 0 sg13g2_buf_2
Xbuf1 d1 d1_in vdd 0 sg13g2_buf_2
Xbuf2 d2 d2_in vdd 0 sg13g2_buf_2
Xbufi di di_in vdd 0 sg13g2_buf_2
Xwire_d0 d0 0 cparasitic c=20f
Xwire_d1 d1 0 cparasitic c=20f
Xwire_d2 d2 0 cparasitic c=20f
Xwire_di di 0 cparasitic c=20f

* WRITE PULSES
* 5 ns per row at 10, 110, 210 and 310 ns
.param tr=0.2n
Vwr0 wr0_src 0 pulse(0 {vdd} 10n {tr} {tr} 5n 1u)
Vwr1 wr1_src 0 pulse(0 {vdd} 110n {tr} {tr} 5n 1u)
Vwr2 wr2_src 0 pulse(0 {vdd} 210n {tr} {tr} 5n 1u)
Vwr3 wr3_src 0 pulse(0 {vdd} 310n {tr} {tr} 5n 1u)
Vwrb0 wrb0_src 0 pulse({vdd} 0 10n {tr} {tr} 5n 1u)
Vwrb1 wrb1_src 0 pulse({vdd} 0 110n {tr} {tr} 5n 1u)
Vwrb2 wrb2_src 0 pulse({vdd} 0 210n {tr} {tr} 5n 1u)
Vwrb3 wrb3_src 0 pulse({vdd} 0 310n {tr} {tr} 5n 1u)
Rwr0 wr0_src wr0 2k
Rwr1 wr1_src wr1 2k
Rwr2 wr2_src wr2 2k
Rwr3 wr3_src wr3 2k
Rwrb0 wrb0_src wr_b0 2k
Rwrb1 wrb1_src wr_b1 2k
Rwrb2 wrb2_src wr_b2 2k
Rwrb3 wrb3_src wr_b3 2k

* READ CYCLES
* 100 ns from 400 ns: precharge 0 to 40 ns, row select 40 to 80 ns, sense 60 to 80 ns
* rows 0 to 3 in turn, then a cycle with no row selected
Vpre pre_src 0 pulse({vdd} 0 400n {tr} {tr} 40n 100n)
Vsense sense_src 0 pulse(0 {vdd} 460n {tr} {tr} 20n 100n)
Vrs0 rs0_src 0 pulse(0 {vdd} 440n {tr} {tr} 40n 2u)
Vrs1 rs1_src 0 pulse(0 {vdd} 540n {tr} {tr} 40n 2u)
Vrs2 rs2_src 0 pulse(0 {vdd} 640n {tr} {tr} 40n 2u)
Vrs3 rs3_src 0 pulse(0 {vdd} 740n {tr} {tr} 40n 2u)
Rpre pre_src pre_b 1k
Rsense sense_src sense 1k
Rrs0 rs0_src rs0 1k
Rrs1 rs1_src rs1 1k
Rrs2 rs2_src rs2 1k
Rrs3 rs3_src rs3 1k
Vrs_idle rs_idle 0 0

* MEMORY ROWS
Xm00 d0 wr0 wr_b0 rs0 bl0 vdd 0 memory_bit
Xm01 d1 wr0 wr_b0 rs0 bl1 vdd 0 memory_bit
Xm02 d2 wr0 wr_b0 rs0 bl2 vdd 0 memory_bit
Xm10 d0 wr1 wr_b1 rs1 bl0 vdd 0 memory_bit
Xm11 d1 wr1 wr_b1 rs1 bl1 vdd 0 memory_bit
Xm12 d2 wr1 wr_b1 rs1 bl2 vdd 0 memory_bit
Xm20 d0 wr2 wr_b2 rs2 bl0 vdd 0 memory_bit
Xm21 d1 wr2 wr_b2 rs2 bl1 vdd 0 memory_bit
Xm22 d2 wr2 wr_b2 rs2 bl2 vdd 0 memory_bit
Xm30 d0 wr3 wr_b3 rs3 bl0 vdd 0 memory_bit
Xm31 d1 wr3 wr_b3 rs3 bl1 vdd 0 memory_bit
Xm32 d2 wr3 wr_b3 rs3 bl2 vdd 0 memory_bit

* IDLE LINE
* 15 stacks that store 1 and are never selected
Xi01 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi02 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi03 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi04 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi05 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi06 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi07 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi08 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi09 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi10 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi11 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi12 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi13 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi14 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit
Xi15 di wr0 wr_b0 rs_idle bli vdd 0 memory_bit

* BIT LINES
* 30 fF to ground and 4 fF to each neighbour, so a neighbour couples 10% of its swing
Xwire_bl0 bl0 0 cparasitic c=30f
Xwire_bl1 bl1 0 cparasitic c=30f
Xwire_bl2 bl2 0 cparasitic c=30f
Xwire_bli bli 0 cparasitic c=30f
Xcouple01 bl0 bl1 cparasitic c=4f
Xcouple12 bl1 bl2 cparasitic c=4f

* COLUMN SENSE
Xsense0 bl0 pre_b sense dout0 vdd 0 column_sense
Xsense1 bl1 pre_b sense dout1 vdd 0 column_sense
Xsense2 bl2 pre_b sense dout2 vdd 0 column_sense
Xsensei bli pre_b sense douti vdd 0 column_sense
Xwire_out0 dout0 0 cparasitic c=5f
Xwire_out1 dout1 0 cparasitic c=5f
Xwire_out2 dout2 0 cparasitic c=5f
Xwire_outi douti 0 cparasitic c=5f

.save v(vdd) v(rs1) v(bl0) v(bl1) v(bl2) v(bli) v(dout0) v(dout1) v(dout2) v(douti)

.control
tran 0.2n 900n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let read_errors = 0

* DOUT AFTER EACH CYCLE
* rows 0 to 3, then no row; the idle line reads 0 every time
compose read_time values 495n 595n 695n 795n 895n
compose bit0 values 1 0 1 0 0
compose bit1 values 0 1 1 0 0
compose bit2 values 1 0 1 0 0
let k = 0
while k < 5
  let at_time = read_time[k]
  meas tran out0 find v(dout0) at=$&at_time
  meas tran out1 find v(dout1) at=$&at_time
  meas tran out2 find v(dout2) at=$&at_time
  meas tran outi find v(douti) at=$&at_time
  let read_errors = read_errors + (abs(out0 - bit0[k]*vsup) gt half)
  let read_errors = read_errors + (abs(out1 - bit1[k]*vsup) gt half)
  let read_errors = read_errors + (abs(out2 - bit2[k]*vsup) gt half)
  let read_errors = read_errors + (outi gt half)
  let k = k + 1
end

* DROOP AT THE CLOSE OF SENSE
* the middle line with both neighbours discharged (row 0), every line with no row selected
meas tran victim find v(bl1) at=480n
meas tran idle0 find v(bl0) at=880n
meas tran idle1 find v(bl1) at=880n
meas tran idle2 find v(bl2) at=880n
meas tran idlei find v(bli) at=880n
let lowest = victim
foreach level idle0 idle1 idle2 idlei
  if $level < lowest
    let lowest = $level
  end
end
let droop_mv = 1000*(vsup - lowest)
meas tran victim_min min v(bl1) from=440n to=480n
let coupling_dip_mv = 1000*(vsup - victim_min)

* DISCHARGE BY ONE STACK
meas tran discharge trig v(rs1) val=$&half rise=1 targ v(bl1) val=$&half fall=1 td=540n
let discharge_ns = discharge*1e9

echo "read_errors = $&read_errors"
echo "droop_mv = $&droop_mv"
echo "coupling_dip_mv = $&coupling_dip_mv"
echo "discharge_ns = $&discharge_ns"
.endc
.end
