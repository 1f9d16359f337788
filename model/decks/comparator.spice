comparator input charge and noise for the model
Vdd vdd 0 {vdd}
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref
Ven en 0 {vdd}
Vvref vref 0 {vref}
Vst st_int 0 {vdd}

* RAMP FROM VC TO VREF AT THE 1 NA SLOPE
Vramp ramp 0 pwl(0 {vc} 2u {vc} 22u {vref} 24u {vref})
Vsense ramp inp 0
Xcomp inp vref vbn en trip vdd 0 comparator
Xlatch trip st_int q en_latch rst_b wr wr_b vdd 0 sr_latch

* AT THE TRIP POINT, FOR NOISE
Vin inp_n 0 dc {vref} ac 1
Xcomp_n inp_n vref vbn en trip_n vdd 0 comparator
Xlatch_n trip_n st_int q_n en_n rst_b_n wr_n wr_b_n vdd 0 sr_latch


.control
tran 10n 24u
meas tran q_comp integ i(vsense) from=2u to=22u
meas tran v_top find v(ramp) at=2u
meas tran v_bottom find v(ramp) at=22u
let input_charge_fc = abs(q_comp)*1e15
let input_swing = v_top - v_bottom
echo "charge $&input_charge_fc $&input_swing"

* The stage-one output carries the gain ahead of the decision, so its noise is referred back
* through its low-frequency gain.
option sparse
noise v(xcomp_n.out) vin dec 20 1k 10g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let output_noise = onoise_total
echo "noise $&output_noise $&noise1.gain"
.endc
.end
