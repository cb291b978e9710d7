* ring_p_inv: inv_pair inside a p+ ring, the ring a wire on vss
.subckt ring_p_inv IN OUT VDDI VSSI VDD VSS
X1 IN OUT VDDI VSSI VDD VSS inv_pair
.ends
