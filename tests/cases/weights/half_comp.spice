* cdac_half of 2 bits with a compensation capacitor on COMP, hand-written in the form of Magic's extraction
.subckt cdac_half TOP COMP D[0] D[1] RST VDD VSS
X0 TOP__label3xt0 b0__a_100_200t0 cap_cmim l=3u w=3u
X1 TOP__label3xt1 B1__a_300_200t0 cap_cmim l=3u w=3u
X2 top__label3xt2 b1__a_300_200t1 cap_cmim l=3u w=3u
X3 TOP__label3xt3 boff__a_500_200t0 cap_cmim l=3u w=3u
X4 TOP boff__a_500_200t1 cap_cmim l=3u w=3u
X5 TOP__label3xt4 VSS__label5xt0 cap_cmim l=3u w=3u
X6 VSS__label5xt1 VSS__label5xt2 cap_cmim l=3u w=3u
X7 TOP__label3xt5 COMP__label9xt0 cap_cmim l=3u w=3.2u
Cw0 TOP__label3xt0 b0__a_100_200t0 4e-16
Cw1 TOP__label3xt1 B1__a_300_200t0 6e-16
Cw2 TOP__label3xt3 boff__a_500_200t0 3e-16
Cw3 TOP__label3xt4 VSS 2.5e-15
Cw4 TOP__label3xt5 COMP__label9xt0 8e-16
Cw5 comp__label9xt1 b0__a_100_200t0 1e-16
Cw6 COMP__label9xt0 VSS 2e-16
Cw7 COMP__label9xt0 COMP__label9xt1 5e-17
.ends cdac_half
