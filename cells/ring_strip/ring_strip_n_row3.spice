* ring_strip_n_row3: three strips end to end
.subckt ring_strip_n_row3 VDD
X1 VDD ring_strip_n
X2 VDD ring_strip_n
X3 VDD ring_strip_n
.ends
