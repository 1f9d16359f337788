release step of the drawn pixel in the low range
* A 0.3 nA node falls 60 uV in the first 10 ns, so its level then is the release step.
Vdd vdd 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vc 100
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref

* START PULSE
Vstart st_src 0 pwl(0 0 50n 0 50.5n {vdd} 1.25u {vdd} 1.2505u 0)
Rstart st_src st_int 300

* QUIET LINES
Vrange range 0 0
Vbus g 0 0
Vrs rs 0 0
Rbl vdd bl 10k

Ipd0 pd0 0 0.3n
Cpd0 pd0 0 10f
Xpix0 pd0 vc vref vbn st_int range g g g g g g g g rs bl bl bl bl bl bl bl bl vdd 0 pixel

.control
tran 1n 1.6u
meas tran vc_level find v(vc) at=1.24u
meas tran node_3ns find v(pd0) at=1.253u
meas tran node_10ns find v(pd0) at=1.26u
let release_step_3ns_mv = (node_3ns - vc_level)*1000
let release_step_mv = (node_10ns - vc_level)*1000
print release_step_3ns_mv release_step_mv
.endc
.end
