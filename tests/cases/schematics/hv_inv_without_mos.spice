* hv_inv as if it held no transistor, which its layout does
.subckt hv_inv A Y VDD VSS
R1 A Y 1k
.ends hv_inv
