* res_seg with a device line cut short
.subckt res_seg A B SUB
X0 A B sky130_fd_pr__res_high_po_0p69 l=2
.ends res_seg
