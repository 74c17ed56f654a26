* a netlist without retime_sw, for the retime_cfix tests
.subckt hv_switch D G VSS
XMN D G VSS VSS sg13_hv_nmos w=600n l=450n ng=1
.ends hv_switch
