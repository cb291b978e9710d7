* serpentine with the upper head of one dummy off the rail
.subckt serpentine A B SUB
X0 net_3_055_4_89 B SUB sky130_fd_pr__res_high_po_0p69 l=2
X1 A net_1_885_0_89 SUB sky130_fd_pr__res_high_po_0p69 l=2
X2 SUB SUB SUB sky130_fd_pr__res_high_po_0p69 l=2
X3 net_3_055_4_89 net_1_885_0_89 SUB sky130_fd_pr__res_high_po_0p69 l=2
X4 net_7_48_5_9 SUB SUB sky130_fd_pr__res_high_po_0p69 l=2
Cw0 A SUB 5.3484e-16
Cw1 A net_1_885_0_89 2.252e-17
Cw2 A net_3_055_4_89 3.0193e-16
Cw3 B SUB 5.4363e-16
Cw4 B net_1_885_0_89 3.0193e-16
Cw5 B net_3_055_4_89 2.252e-17
Cw6 SUB net_1_885_0_89 8.4058e-16
Cw7 SUB net_3_055_4_89 8.0781e-16
Cw8 net_1_885_0_89 net_3_055_4_89 2.262e-17
.ends serpentine
