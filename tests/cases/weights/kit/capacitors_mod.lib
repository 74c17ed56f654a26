* Capacitor models, made up in the form of the kit's model library
.model cmim_core C (TC1=1E-3 TC2=0 TNOM=27 CJ=cap_carea CJSW=40E-18)

.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param sf=1E-6
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim
