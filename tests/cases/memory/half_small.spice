* small extracted half for the tests of benches/half_charge.py
.subckt cdac_half TOP COMP D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] RST VDD VSS
X0 TOP__label1xt0 b0__a_10_0t0 cap_cmim l=3u w=3u
X1 TOP__label1xt1 b1__a_10_1t0 cap_cmim l=3u w=3u
X2 TOP__label1xt2 b2__a_10_2t0 cap_cmim l=3u w=3u
X3 TOP__label1xt3 b3__a_10_3t0 cap_cmim l=3u w=3u
X4 TOP__label1xt4 b4__a_10_4t0 cap_cmim l=3u w=3u
X5 TOP__label1xt5 b5__a_10_5t0 cap_cmim l=3u w=3u
X6 TOP__label1xt6 b6__a_10_6t0 cap_cmim l=3u w=3u
X7 TOP__label1xt7 b7__a_10_7t0 cap_cmim l=3u w=3u
X8 TOP__label1xt8 boff__a_10_8t0 cap_cmim l=3u w=3u
X9 TOP COMP__label2xt0 cap_cmim l=3u w=3.2u
X10 VSS__label3xt0 VSS__label3xt1 cap_cmim l=3u w=3u
X11 en RSTN VSS VSS sg13_hv_nmos w=0.6u l=0.45u
Rw0 TOP TOP__label1xt0 1.5
Cw0 TOP__label1xt0 b7__a_10_7t0 2.5e-16
Cw1 TOP b7 0.25f
Cw2 TOP__label1xt3 en 1e-16
Cw3 TOP VSS__label3xt0 4e-15
Cw4 TOP COMP 3e-16
Cw5 b3 b3__a_1_1t0 9e-16
Cw6 b7 VDD
+ 2e-16
.ends cdac_half
