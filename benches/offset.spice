comparator trip offset at 0.6 V input
Vdd vdd 0 {vdd}
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref
Ven en 0 {vdd}
Vvref vref 0 {vref}
Vin inp 0 {vref}
Bhalf half 0 v=v(vdd)/2
Xcomp inp vref vbn en trip vdd 0 comparator

* LATCH INPUT AS LOAD
* st_int is held high, so the latch stays reset and presents only its trip gate.
Vst st_int 0 {vdd}
Xlatch trip st_int q en_latch rst_b wr wr_b vdd 0 sr_latch

.control
dc vin 0.58 0.62 0.02m
meas dc v_trip when v(trip)=v(half) cross=1
meas dc v_ref find v(vref) at=0.6
let trip_offset_mv = (v_ref - v_trip)*1000
print trip_offset_mv
.endc
.end
