comparator tail headroom at 0.6 V input
Vdd vdd 0 {vdd}
Vdd_comp vdd_comp 0 {vdd}
Ib vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref
Ven en_src 0 {vdd}
Ren en_src en 1k
Vcm cm_src 0 pwl(0 0.9 2u 0.9 42u 0.1)
Rcm cm_src cm 1k
Vdiff inp cm 20m
Vref vref 0 {vref}
Xcomp inp cm vbn en trip vdd_comp 0 comparator
Xload trip_b trip vdd 0 sg13g2_inv_1
.save v(xcomp.tail) v(cm) v(vref) i(vdd_comp)
.control
tran 20n 42u

* SATURATION LINE FROM 0.8 AND 0.7 V INPUT
meas tran i_high find i(vdd_comp) at=12u
meas tran i_low find i(vdd_comp) at=7u
meas tran v_high find v(xcomp.tail) at=12u
meas tran v_low find v(xcomp.tail) at=7u
let slope = (i_high - i_low)/(v_high - v_low)
let ratio = i(vdd_comp)/(i_low + (v(xcomp.tail) - v_low)*slope)

meas tran t_op when v(cm)=v(vref) fall=1
meas tran vds_op find v(xcomp.tail) at=t_op

* KNEE WHERE THE TAIL FALLS 2% OFF THE LINE
let tail = v(xcomp.tail)
let n = length(ratio)
let k = 0
let vds_knee = -1
while k < n
  if time[k] > 12u
    if ratio[k] < 0.98
      let vds_knee = tail[k]
      break
    end
  end
  let k = k + 1
end
let tail_margin_mv = (vds_op - vds_knee)*1000
print tail_margin_mv vds_op vds_knee
.endc
.end
