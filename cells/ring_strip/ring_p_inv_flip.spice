* ring_p_inv_flip: inv_pair turned by 180 degrees inside a p+ ring, the ring a wire on vss
.subckt ring_p_inv_flip IN OUT VDDI VSSI VDD VSS
X1 IN OUT VDDI VSSI VDD VSS inv_pair
.ends
