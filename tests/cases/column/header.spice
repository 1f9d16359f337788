* stand-in for the header that signoff writes
.param vdd=1.2
.param vc=1.0
.param vref=0.6
