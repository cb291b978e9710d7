* res_seg: one feedback resistor segment, 0.69 um wide, 2 um long by default
.subckt res_seg A B SUB l=2
XR A B SUB sky130_fd_pr__res_high_po_0p69 l={l}
.ends
