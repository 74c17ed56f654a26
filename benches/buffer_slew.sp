Buffer slew rate

* Drive supplies and input
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
VIN inp 0 PWL(0 0.5 2u 0.5 2.01u 2.5 17u 2.5 17.01u 0.5)

* Place follower, its load through a current sense
XDUT inp out out vdd vddr 0 buf_ab
VLOAD out load 0
CL load 0 10p

* Run transient
.options klu
.tran 5n 32u

* Measure 20 % to 80 % of the 2 V step
.meas tran rise_s trig v(out) val=0.9 rise=1 targ v(out) val=2.1 rise=1
.meas tran fall_s trig v(out) val=2.1 fall=1 targ v(out) val=0.9 fall=1
.meas tran slew_up_vus param='1.2e-6/rise_s'
.meas tran slew_down_vus param='1.2e-6/fall_s'

* Measure currents halfway up
.meas tran idd_slew find i(VDD) when v(out)=1.5 rise=1
.meas tran iload_slew find i(VLOAD) when v(out)=1.5 rise=1
.meas tran islew_ua param='-1e6*idd_slew'
.meas tran iload_ua param='1e6*iload_slew'

.end
