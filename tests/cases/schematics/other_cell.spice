* a schematic of a cell other than the layout's
.subckt pair_p GA GB DA DB S VDD
XMA DA GA S VDD sg13_hv_pmos w=4u l=1u ng=4
.ends pair_p
