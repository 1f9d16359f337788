transfer of both ranges
* Six log-spaced currents in each range and two dark-end pixels, one frame. The bus is held still
* and each code is taken from the trip time by the counter's own rule: a pixel that trips between
* the rising clock edges k and k+1 after the start stores Gray(k). The memory write itself is
* exercised by the column bench.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vvc vc_src 0 {vc}
Rvc vc_src vc 100
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref
Bhalf half 0 v=v(vdd)/2
Vlow low 0 0
Vhigh high 0 {vdd}
Rbl0 bl0 high 10k
Rbl1 bl1 high 10k
Rbl2 bl2 high 10k
Rbl3 bl3 high 10k
Rbl4 bl4 high 10k
Rbl5 bl5 high 10k
Rbl6 bl6 high 10k
Rbl7 bl7 high 10k
XCw_vbn vbn 0 cparasitic c=40f

* START OF INTEGRATION, ON A FALLING CLOCK EDGE AT 250 NS
Vst st_src 0 pwl(0 {vdd} 0.25u {vdd} 0.2505u 0)
Rst st_src st_int 300

* SWEEP PIXELS
Ipd_l0 pd_l0 0 1n
Cpd_l0 pd_l0 0 10f
Xpix_l0 pd_l0 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l1 pd_l1 0 1.644n
Cpd_l1 pd_l1 0 10f
Xpix_l1 pd_l1 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l2 pd_l2 0 2.702n
Cpd_l2 pd_l2 0 10f
Xpix_l2 pd_l2 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l3 pd_l3 0 4.441n
Cpd_l3 pd_l3 0 10f
Xpix_l3 pd_l3 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l4 pd_l4 0 7.3n
Cpd_l4 pd_l4 0 10f
Xpix_l4 pd_l4 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_l5 pd_l5 0 12n
Cpd_l5 pd_l5 0 10f
Xpix_l5 pd_l5 vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b0 pd_b0 0 4n
Cpd_b0 pd_b0 0 10f
Xpix_b0 pd_b0 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b1 pd_b1 0 6.629n
Cpd_b1 pd_b1 0 10f
Xpix_b1 pd_b1 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b2 pd_b2 0 10.99n
Cpd_b2 pd_b2 0 10f
Xpix_b2 pd_b2 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b3 pd_b3 0 18.21n
Cpd_b3 pd_b3 0 10f
Xpix_b3 pd_b3 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b4 pd_b4 0 30.17n
Cpd_b4 pd_b4 0 10f
Xpix_b4 pd_b4 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_b5 pd_b5 0 50n
Cpd_b5 pd_b5 0 10f
Xpix_b5 pd_b5 vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel

* DARK-END PIXELS
* Their nodes are raised to 55 fF and 220 fF by bench capacitors, sized after a short first run
* measures the node capacitance at this corner: on the 12 nA pixel in the low range, and on the
* 18 nA pixel in the bright range, where the range switch lags the node by only a few mV.
Ipd_dl pd_dl 0 1n
Cpd_dl pd_dl 0 10f
Cx_dl pd_dl 0 5f
Xpix_dl pd_dl vc vref vbn st_int low low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel
Ipd_db pd_db 0 4n
Cpd_db pd_db 0 10f
Cx_db pd_db 0 20f
Xpix_db pd_db vc vref vbn st_int high low high low high low high low high low
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 vdd 0 pixel

.save v(half) v(st_int) v(vc) v(vref) v(pd_l5) v(pd_b3)
+ v(xpix_l0.q) v(xpix_l1.q) v(xpix_l2.q) v(xpix_l3.q) v(xpix_l4.q) v(xpix_l5.q) v(xpix_b0.q) v(xpix_b1.q) v(xpix_b2.q) v(xpix_b3.q) v(xpix_b4.q) v(xpix_b5.q) v(xpix_dl.q) v(xpix_db.q)

.control
* NODE CAPACITANCE AT THIS CORNER
tran 10n 5u
meas tran t_l_top when v(pd_l5)=v(vc) fall=1
meas tran t_l_bottom when v(pd_l5)=v(vref) fall=1
meas tran t_b_top when v(pd_b3)=v(vc) fall=1
meas tran t_b_bottom when v(pd_b3)=v(vref) fall=1
meas tran v_swing find v(vc) at=1u
meas tran v_ref find v(vref) at=1u
let c_low = 12n*(t_l_bottom - t_l_top)/(v_swing - v_ref)
let c_bright = 18.21n*(t_b_bottom - t_b_top)/(v_swing - v_ref)
let c_extra_low = 55f - c_low
let c_extra_bright = 220f - c_bright
let c_low_ff = c_low*1e15
let c_bright_ff = c_bright*1e15
print c_low_ff c_bright_ff
alter cx_dl = c_extra_low
alter cx_db = c_extra_bright

* ONE FRAME
tran 50n 26u
meas tran t_start when v(st_int)=v(half) fall=1
foreach p l0 l1 l2 l3 l4 l5 b0 b1 b2 b3 b4 b5 dl db
  meas tran t_trip when v(xpix_{$p}.q)=v(half) rise=1
  let code = floor((t_trip - t_start + 50n)/100n)
  if code gt 255
    let code = 255
  end
  if code lt 0
    let code = 0
  end
  set pixel = $p
  echo "code $pixel $&code"
  let code_{$p} = code
end
echo "point low 1e-9 $&code_l0"
echo "point low 1.644e-9 $&code_l1"
echo "point low 2.702e-9 $&code_l2"
echo "point low 4.441e-9 $&code_l3"
echo "point low 7.3e-9 $&code_l4"
echo "point low 12e-9 $&code_l5"
echo "point bright 4e-9 $&code_b0"
echo "point bright 6.629e-9 $&code_b1"
echo "point bright 10.99e-9 $&code_b2"
echo "point bright 18.21e-9 $&code_b3"
echo "point bright 30.17e-9 $&code_b4"
echo "point bright 50e-9 $&code_b5"
let dark_code_low = code_dl
let dark_code_bright = code_db
print dark_code_low dark_code_bright
.endc
.end
