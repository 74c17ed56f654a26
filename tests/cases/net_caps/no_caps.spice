* hand-written extracted netlist for checks/test_net_caps.py, no capacitor
.subckt cell A B OUT VSS
X0 OUT__a_100_200t0 A__a_100_200t1 VSS VSS sg13_hv_nmos w=1u l=1u
Rw0 A A__a_100_200n0 10.5
.ends
