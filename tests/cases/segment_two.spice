* res_seg with its body split in two
.subckt res_seg A B SUB
X0 A m SUB sky130_fd_pr__res_high_po_0p69 l=1
X1 m B SUB sky130_fd_pr__res_high_po_0p69 l=1
.ends res_seg
