* res_seg drawn with its body 0.16 um too long
.subckt res_seg A B SUB
X0 A B SUB sky130_fd_pr__res_high_po_0p69 l=2.16
Cw0 A B 2.243e-17
Cw1 A SUB 6.5249e-16
Cw2 B SUB 6.6096e-16
.ends res_seg
