input pair headroom at the top of the swing
* With the input at Vc the pair's source sits one Vgs below it, while the drain of M1 sits one load
* Vsg below vdd. Once that Vds falls to a few kT/q, M1 leaves saturation and its channel charge joins
* the input, which the bright range's gate capacitor does not copy.
Vdd vdd 0 {vdd}
Ibias vdd ibias 500n
Xbias ibias vbn vdd 0 bias_ref
Ven en 0 {vdd}
Vvref vref 0 {vref}
Vin inp 0 {vc}
Xcomp inp vref vbn en trip vdd 0 comparator
Xload trip_b trip vdd 0 sg13g2_inv_1

.control
op
let vds_pair_mv = (v(xcomp.d1) - v(xcomp.tail))*1000
print vds_pair_mv
.endc
.end
