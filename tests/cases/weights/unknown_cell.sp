cdac_half weights: a deck with an unknown cell
XA top_a nosuchcell
.tran 1n 10n
.meas tran va_c0 avg v(top_a) from=1n to=5n
.end
