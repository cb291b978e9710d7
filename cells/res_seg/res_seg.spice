* res_seg: one feedback resistor segment, 0.69 by 2 um
.subckt res_seg A B SUB
XR A B SUB sky130_fd_pr__res_high_po_0p69 l=2
.ends
