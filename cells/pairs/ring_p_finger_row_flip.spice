* ring_p_finger_row_flip: a capped finger row inside a p+ ring, turned by 180 degrees, the ring a wire on vss
.subckt ring_p_finger_row_flip IN OUT VDDI VSSI HEADER_D HEADER_G HEADER_S FOOTER_D FOOTER_G FOOTER_S VDD VSS
x1 IN OUT VDDI VSSI HEADER_D HEADER_G HEADER_S FOOTER_D FOOTER_G FOOTER_S VDD VSS finger_row
.ends
