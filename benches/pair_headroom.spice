comparator operating point at the top of the swing
Vdd vdd 0 {vdd}
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref
Ven en 0 {vdd}
Vvref vref 0 {vref}
Vin inp 0 1.0
Xcomp inp vref vbn en trip vdd 0 comparator
.control
dc vin 0.6 1.0 0.1
print v(xcomp.d1) v(xcomp.tail) v(xcomp.out) v(xcomp.d1)-v(xcomp.tail)
.endc
.end
