memory_bit overwrite from 0, 1 and mid-rail with 3 ns write pulses, then read

Vdd vdd 0 {vdd}

* GRAY BUS LINES
* line a is written 0, 1, 0 and line b the complement
Vda da_src 0 pwl(0 0 50n 0 50.2n {vdd} 150n {vdd} 150.2n 0)
Rda da_src da_in 1k
Xbufa da da_in vdd 0 sg13g2_buf_2
Xwirea da 0 cparasitic c=20f
Vdb db_src 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 150n 0 150.2n {vdd})
Rdb db_src db_in 1k
Xbufb db db_in vdd 0 sg13g2_buf_2
Xwireb db 0 cparasitic c=20f

* WRITE PULSES
* 3.0 ns wide at half swing, 0.2 ns edges, through the output resistance of the latch driver.
* The first pulse starts at 0 so the mid-rail bits are still mid-rail when it arrives.
Vwr wr_src 0 pwl(0 0 0.2n {vdd} 3n {vdd} 3.2n 0 100n 0 100.2n {vdd} 103n {vdd} 103.2n 0
+ 200n 0 200.2n {vdd} 203n {vdd} 203.2n 0)
Rwr wr_src wr 2k
Vwrb wrb_src 0 pwl(0 {vdd} 0.2n 0 3n 0 3.2n {vdd} 100n {vdd} 100.2n 0 103n 0 103.2n {vdd}
+ 200n {vdd} 200.2n 0 203n 0 203.2n {vdd})
Rwrb wrb_src wr_b 2k
Xwirewr wr 0 cparasitic c=5f
Xwirewrb wr_b 0 cparasitic c=5f

* READ CYCLE
Vpre pre_src 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 290n 0 290.2n {vdd})
Rpre pre_src pre_b 1k
Vrs rs_src 0 pwl(0 0 290n 0 290.2n {vdd} 330n {vdd} 330.2n 0)
Rrs rs_src rs 1k
Vsense sense_src 0 pwl(0 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
Rsense sense_src sense 1k

* BITS UNDER TEST
* names: line, then start state (0, 1, m for mid-rail)
Xa0 da wr wr_b rs bla0 vdd 0 memory_bit
Xa1 da wr wr_b rs bla1 vdd 0 memory_bit
Xam da wr wr_b rs blam vdd 0 memory_bit
Xb0 db wr wr_b rs blb0 vdd 0 memory_bit
Xb1 db wr wr_b rs blb1 vdd 0 memory_bit
Xbm db wr wr_b rs blbm vdd 0 memory_bit
.ic v(xa0.bit)=0 v(xa0.bit_b)={vdd} v(xb0.bit)=0 v(xb0.bit_b)={vdd}
.ic v(xa1.bit)={vdd} v(xa1.bit_b)=0 v(xb1.bit)={vdd} v(xb1.bit_b)=0
.ic v(xam.bit)={vdd/2} v(xam.bit_b)={vdd/2} v(xbm.bit)={vdd/2} v(xbm.bit_b)={vdd/2}

* BIT LINES AND SENSE
Xsa0 bla0 pre_b sense douta0 vdd 0 column_sense
Xsa1 bla1 pre_b sense douta1 vdd 0 column_sense
Xsam blam pre_b sense doutam vdd 0 column_sense
Xsb0 blb0 pre_b sense doutb0 vdd 0 column_sense
Xsb1 blb1 pre_b sense doutb1 vdd 0 column_sense
Xsbm blbm pre_b sense doutbm vdd 0 column_sense
Xwla0 bla0 0 cparasitic c=40f
Xwla1 bla1 0 cparasitic c=40f
Xwlam blam 0 cparasitic c=40f
Xwlb0 blb0 0 cparasitic c=40f
Xwlb1 blb1 0 cparasitic c=40f
Xwlbm blbm 0 cparasitic c=40f

.save v(vdd) v(xa0.bit) v(xa1.bit) v(xam.bit) v(xb0.bit) v(xb1.bit) v(xbm.bit)
+ v(douta0) v(douta1) v(doutam) v(doutb0) v(doutb1) v(doutbm)

.control
tran 0.2n 350n
meas tran vsup find v(vdd) at=1n
let write_errors = 0

* STORED LEVEL AFTER EACH WRITE AND AFTER THE READ
compose line_b values 0 0 0 1 1 1
let k = 0
foreach node xa0.bit xa1.bit xam.bit xb0.bit xb1.bit xbm.bit
  meas tran after1 find v($node) at=45n
  meas tran after2 find v($node) at=145n
  meas tran after3 find v($node) at=245n
  meas tran after_read find v($node) at=345n
  let level1 = line_b[k]*vsup
  let level2 = (1 - line_b[k])*vsup
  let write_errors = write_errors + (abs(after1 - level1) gt 0.1*vsup)
  let write_errors = write_errors + (abs(after2 - level2) gt 0.1*vsup)
  let write_errors = write_errors + (abs(after3 - level1) gt 0.1*vsup)
  let write_errors = write_errors + (abs(after_read - level1) gt 0.1*vsup)
  let k = k + 1
end

* READ
let k = 0
foreach out douta0 douta1 doutam doutb0 doutb1 doutbm
  meas tran dout find v($out) at=345n
  let write_errors = write_errors + (abs(dout - line_b[k]*vsup) gt 0.1*vsup)
  let k = k + 1
end
echo "write_errors = $&write_errors"
.endc
.end
