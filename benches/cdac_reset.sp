Capacitor half reset charge

* Drive supply and reset
VDD vdd 0 {vdd}
VRST rst 0 PULSE({vdd} 0 1u 10n 10n 10u 20u)

* Drive codes
* A255 rises as RST starts to fall, the earliest the sequence allows, so it exposes timing.
* R255 rises 2 us later, long after the reset has settled. Code 0 moves no input, so one
* half serves as both its run and its reference.
VA255 da255 0 PULSE(0 {vdd} 1u 10n 10n 10u 20u)
VR255 dr255 0 PULSE(0 {vdd} 3u 10n 10n 10u 20u)

* Place halves
XR0 top_r0 comp_r0 0 0 0 0 0 0 0 0 rst vdd 0 cdac_half
XA255 top_a255 comp_a255 da255 da255 da255 da255 da255 da255 da255 da255 rst vdd 0 cdac_half
XR255 top_r255 comp_r255 dr255 dr255 dr255 dr255 dr255 dr255 dr255 dr255 rst vdd 0 cdac_half

* Drive COMP from each top plate
* A follower stands in for OUT, as in the block; a wire would put COMP's coupling to the lanes
* under its plate on the top plate.
ECR0 comp_r0 0 top_r0 0 1
ECA255 comp_a255 0 top_a255 0 1
ECR255 comp_r255 0 top_r255 0 1

* Run transient
* KLU at the default tolerances. At tt it gave a charge difference of -0.00029 LSB against
* -0.00016 LSB with Sparse (-0.00017 LSB at reltol=1e-4 trtol=1), and ran 5.6 times faster.
.options klu
.tran 10n 4u

* Measure settled top plates
.meas tran vr0 avg v(top_r0) from=3.8u to=4u
.meas tran va255 avg v(top_a255) from=3.8u to=4u
.meas tran vr255 avg v(top_r255) from=3.8u to=4u

* Compute figures
.meas tran lsb_v param='(vr255-vr0)/255'
.meas tran lsb_mv param='1000*lsb_v'
.meas tran out0_v param='vr0'
.meas tran out255_v param='vr255'
.meas tran offset_lsb param='vr0/lsb_v-53'
.meas tran charge_diff_lsb param='(va255-vr255)/lsb_v'

.end
