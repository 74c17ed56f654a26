* behavioural buf_ab for the bench tests, with no DC solution for INP above 1.2 V
.subckt buf_ab INP INM OUT VDD VDDR VSS
BGM VSS first I=318u*tanh(1m*(v(INP)-v(INM))/318u)
RFIRST first VSS 1Meg
CFIRST first VSS 159.155p
ESECOND second_in VSS first VSS 1
RSECOND second_in second 1k
CSECOND second VSS 106.103p
EOUT OUT VSS second VSS 1
CIN INP VSS 3f
RQUIESCENT VDD VSS 1Meg
RREF VDDR VSS 10Meg

* Drive a node that settles at neither level above 1.2 V
BSTUCK VSS stuck I=(v(INP) > 1.2) && (v(stuck) < 1) ? 2m : 0
RSTUCK stuck VSS 1k
.ends
