Ipd_l0 pd_l0 0 8.903e-10
Ipd_l5 pd_l5 0 12n
