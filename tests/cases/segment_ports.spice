* res_seg without its substrate port
.subckt res_seg A B
X0 A B VSUBS sky130_fd_pr__res_high_po_0p69 l=2
.ends res_seg
