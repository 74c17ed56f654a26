* pair_n whose dummy has a finger count that is not a whole number
.subckt pair_n GA GB DA DB S VSS
XMA DA GA S VSS sg13_hv_nmos w=4u l=1u ng=4
XMB DB GB S VSS sg13_hv_nmos w=4u l=1u ng=4
XMDUMMY S S S VSS sg13_hv_nmos w=2u l=1u ng=two
.ends pair_n
