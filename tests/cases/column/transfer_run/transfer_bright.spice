Ipd_b0 pd_b0 0 4.4e-09
Ipd_b3 pd_b3 0 18.21n
