* hand-written extracted netlist for checks/test_net_caps.py, a capacitor without its value
.subckt cell A B OUT VSS
X0 OUT__a_100_200t0 A__a_100_200t1 VSS VSS sg13_hv_nmos w=1u l=1u
Rw0 A A__a_100_200n0 10.5
C0 A__a_100_200n0 B 2e-15
C1 A B__label1xn0 1e-15
C2 A VSS 5e-16
C3 B__label1xn0 OUT
C4 A__a_100_200n0 A__a_100_200t1 9e-15
.ends
