* cdac_half of 2 bits, hand-written in the form of Magic's extraction
.subckt cdac_half TOP D[0] D[1] RST VDD VSS
X0 TOP__label3xt0 b0__a_100_200t0 cap_cmim l=3u w=3u
X1 TOP__label3xt1 B1__a_300_200t0 cap_cmim l=3u w=3u
X2 top__label3xt2 b1__a_300_200t1 cap_cmim l=3u w=3u
X3 TOP__label3xt3 boff__a_500_200t0 cap_cmim l=3u w=3u
X4 TOP boff__a_500_200t1 cap_cmim l=3u w=3u
X5 TOP__label3xt4 VSS__label5xt0 cap_cmim l=3u w=3u
X6 VSS__label5xt1 VSS__label5xt2 cap_cmim l=3u w=3u
X7 b0__a_100_200t0 dn0 VDD__label4xt0 VDD__label4xt1 sg13_hv_pmos w=1.2u l=0.45u
Rw0 TOP TOP__label3xt0 12.5
Rw1 TOP__label3xt0 TOP__label3xt1 0.05
Cw0 TOP__label3xt0 b0__a_100_200t0 4e-16
Cw1 b0__a_100_200n1 top__label3xt2 1.5e-16
Cw2 TOP__label3xt1 B1__a_300_200t0 6e-16
Cw3 b1__a_300_200t1 TOP 0.4f
Cw4 TOP__label3xt3 boff__a_500_200t0 3e-1x6
Cw5 TOP__label3xt4 VSS
+ 2.5e-15
Cw6 TOP__label3xt0 RST__label8xt0 1e-17
Cw7 TOP__label3xt0 TOP__label3xt1 7e-17
Cw8 b0__a_100_200t0 VDD__label4xt0 9e-16
.ends cdac_half
