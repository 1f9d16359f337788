sense node and comparator in both ranges
Vdd vdd 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vc 100
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref

* RELEASE AT 1 US
Vrst rst_src 0 pwl(0 0 1u 0 1.0005u {vdd})
Rrst rst_src rst_b 300
Vlow low 0 0
Vhigh high 0 {vdd}

* LOW RANGE AT 12 NA
Ipd_low pd_low 0 12n
Cpd_low pd_low 0 10f
Xsense_low pd_low vc rst_b low high vdd 0 sense_node
Xcomp_low pd_low vref vbn vdd trip_low vdd 0 comparator

* BRIGHT RANGE AT 16 NA
Ipd_bright pd_bright 0 16n
Cpd_bright pd_bright 0 10f
Xsense_bright pd_bright vc rst_b high low vdd 0 sense_node
Xcomp_bright pd_bright vref vbn vdd trip_bright vdd 0 comparator

.control
tran 5n 7u
meas tran v_vc find v(vc) at=0.9u
meas tran v_vref find v(vref) at=0.9u
meas tran step_low find v(pd_low) at=1.003u
meas tran step_bright find v(pd_bright) at=1.003u
meas tran t_low_top when v(pd_low)=v(vc) fall=1
meas tran t_low_bottom when v(pd_low)=v(vref) fall=1
meas tran t_bright_top when v(pd_bright)=v(vc) fall=1
meas tran t_bright_bottom when v(pd_bright)=v(vref) fall=1
let c_low_ff = 12n*(t_low_bottom - t_low_top)/(v_vc - v_vref)*1e15
let c_bright_ff = 16n*(t_bright_bottom - t_bright_top)/(v_vc - v_vref)*1e15
let ratio = c_bright_ff/c_low_ff
let release_low_mv = (step_low - v_vc)*1000
let release_bright_mv = (step_bright - v_vc)*1000
print c_low_ff c_bright_ff ratio release_low_mv release_bright_mv
.endc
.end
