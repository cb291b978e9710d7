* res_seg_row3 with one segment too many
.subckt res_seg_row3 A B SUB
X0 net_1_41_4_89 net_0_24_0_89 SUB sky130_fd_pr__res_high_po_0p69 l=2
X1 A net_0_24_0_89 SUB sky130_fd_pr__res_high_po_0p69 l=2
X2 net_1_41_4_89 net_2 SUB sky130_fd_pr__res_high_po_0p69 l=2
X3 net_2 B SUB sky130_fd_pr__res_high_po_0p69 l=2
.ends res_seg_row3
