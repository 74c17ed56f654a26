* cap_unit as if it held a transistor, which its layout does not
.subckt cap_unit TOP BOT
XC1 TOP BOT cap_cmim w=3u l=3u
XM1 TOP BOT BOT BOT sg13_hv_nmos w=1u l=1u ng=1
.ends cap_unit
