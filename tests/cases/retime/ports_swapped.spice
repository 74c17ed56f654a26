* retime_sw with TOP and BUFIN swapped, for the retime_cfix tests
.subckt retime_sw BUFIN TOP SEL VDD VSS
XMN TOP SEL BUFIN VSS sg13_hv_nmos w=600n l=450n ng=1
.ends retime_sw
