comparator input charge over the node swing
Vdd vdd 0 {vdd}
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref
Ven en 0 {vdd}
Vvref vref 0 {vref}

* RAMP FROM VC TO VREF AT THE 1 NA SLOPE
Vramp ramp 0 pwl(0 {vc} 2u {vc} 22u {vref} 24u {vref})
Vsense ramp inp 0
Xcomp inp vref vbn en trip vdd 0 comparator
Xlatch_load trip_b trip vdd 0 sg13g2_inv_1

* GATE CAPACITOR OF THE BRIGHT RANGE, SAME SWING
Vsense_cap ramp gate 0
XMcap vdd gate vdd 0 sg13_lv_nmos w=23u l=2.08u as=7.82p ad=7.82p ps=46.68u pd=46.68u

.control
tran 10n 24u
meas tran q_comp integ i(vsense) from=2u to=22u
meas tran q_cap integ i(vsense_cap) from=2u to=22u
meas tran v_top find v(ramp) at=2u
meas tran v_bottom find v(ramp) at=22u
let input_charge_ff = abs(q_comp)/(v_top - v_bottom)*1e15
let gate_cap_ff = abs(q_cap)/(v_top - v_bottom)*1e15
let cap_over_input = gate_cap_ff/input_charge_ff
print input_charge_ff gate_cap_ff cap_over_input
.endc
.end
