stand-in case
.param vdd=3.3
.param imbalance=0.01
.param vdd=3.15
.param vddd=1.14
.param imbalance=0.013
.param clock_shift=0.1
.param iref_scale=0.9
.param rlead=30
.end
