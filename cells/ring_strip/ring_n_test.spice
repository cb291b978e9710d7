* ring_n_test: closed ring of ten strips around an empty area
.subckt ring_n_test VDD
X1 VDD ring_strip_n
X2 VDD ring_strip_n
X3 VDD ring_strip_n
X4 VDD ring_strip_n
X5 VDD ring_strip_n
X6 VDD ring_strip_n
X7 VDD ring_strip_n
X8 VDD ring_strip_n
X9 VDD ring_strip_n
X10 VDD ring_strip_n
.ends
