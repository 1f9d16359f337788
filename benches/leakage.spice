sense-node leakage in the low range
* One node is ramped to 0.67 V, where the reset switch sees its largest drain voltage, and another
* stops 10 mV below Vc, where the comparator pair draws its largest gate current. Each drift over
* the next 10 us, times the node capacitance taken from the first ramp, is a leakage, and the worse
* of the two is the figure.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vc 100
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref
Vrange range 0 0
Vrs rs 0 0
Vlow low 0 0

* RAMP THEN HOLD
Vst st_src 0 pwl(0 {vdd} 0.25u {vdd} 0.2505u 0)
Rst st_src st_int 300
Ipd pd 0 pwl(0 10n 1.6u 10n 1.61u 0)
Cpd pd 0 10f
Xpix pd vc vref vbn st_int range low low low low low low low low rs
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Rbl0 bl0 vdd 10k
Rbl1 bl1 vdd 10k
Rbl2 bl2 vdd 10k
Rbl3 bl3 vdd 10k
Rbl4 bl4 vdd 10k
Rbl5 bl5 vdd 10k
Rbl6 bl6 vdd 10k
Rbl7 bl7 vdd 10k
Ipd_top pd_top 0 pwl(0 10n 0.3u 10n 0.31u 0)
Cpd_top pd_top 0 10f
Xpix_top pd_top vc vref vbn st_int range low low low low low low low low rs
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel

.options reltol=1e-5 vntol=1e-7
.save v(pd) v(pd_top)

.control
tran 20n 13u
meas tran v_a find v(pd) at=0.6u
meas tran v_b find v(pd) at=1.4u
meas tran v_c find v(pd) at=3u
meas tran v_d find v(pd) at=13u
meas tran v_top_c find v(pd_top) at=3u
meas tran v_top_d find v(pd_top) at=13u
let c_node = 10n*0.8u/(v_a - v_b)
let leakage_bottom_pa = abs(c_node*(v_d - v_c)/10u)*1e12
let leakage_top_pa = abs(c_node*(v_top_d - v_top_c)/10u)*1e12
let node_leakage_pa = leakage_bottom_pa
if leakage_top_pa gt leakage_bottom_pa
  let node_leakage_pa = leakage_top_pa
end
let c_node_ff = c_node*1e15
print c_node_ff leakage_bottom_pa leakage_top_pa node_leakage_pa
.endc
.end
