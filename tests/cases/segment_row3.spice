* res_seg_row3 as Magic extracts it, with part of its wiring capacitance
.subckt res_seg_row3 A B SUB
X0 net_1_41_4_89 net_0_24_0_89 SUB sky130_fd_pr__res_high_po_0p69 l=2
X1 A net_0_24_0_89 SUB sky130_fd_pr__res_high_po_0p69 l=2
X2 net_1_41_4_89 B SUB sky130_fd_pr__res_high_po_0p69 l=2
Cw0 A SUB 4.4264e-16
Cw3 B SUB 4.5113e-16
Cw6 SUB net_0_24_0_89 7.4792e-16
Cw7 SUB net_1_41_4_89 7.1557e-16
.ends res_seg_row3
