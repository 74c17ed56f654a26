* pair_n with one dummy finger, one short of its layout
.subckt pair_n GA GB DA DB S VSS
XMA DA GA S VSS sg13_hv_nmos w=4u l=1u ng=4
XMB DB GB S VSS sg13_hv_nmos w=4u l=1u ng=4
XMDUMMY S S S VSS sg13_hv_nmos w=1u l=1u ng=1
.ends pair_n
