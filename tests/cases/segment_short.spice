* res_seg_row3 one segment short, its jumpers closed over the gap
.subckt res_seg_row3 A B SUB
X1 A net_0_24_0_89 SUB sky130_fd_pr__res_high_po_0p69 l=2
X2 net_0_24_0_89 B SUB sky130_fd_pr__res_high_po_0p69 l=2
Cw0 A SUB 4.4264e-16
Cw3 B SUB 4.5113e-16
.ends res_seg_row3
