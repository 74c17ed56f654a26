* behavioural buf_ab for the bench tests: gain 1000, poles at 1 kHz and 1.5 MHz, 318 uA into 159 pF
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
.ends
