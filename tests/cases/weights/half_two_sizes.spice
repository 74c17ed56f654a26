* cdac_half of 2 bits whose B1 units differ in size from the others, hand-written in the form of Magic's extraction
.subckt cdac_half TOP D[0] D[1] RST VDD VSS
X0 TOP__label3xt0 b0__a_100_200t0 cap_cmim l=3u w=3u
X1 TOP__label3xt1 B1__a_300_200t0 cap_cmim l=3u w=3.2u
X2 top__label3xt2 b1__a_300_200t1 cap_cmim l=3u w=3.2u
X3 TOP__label3xt3 boff__a_500_200t0 cap_cmim l=3u w=3u
Cw0 TOP__label3xt0 b0__a_100_200t0 4e-16
.ends cdac_half
