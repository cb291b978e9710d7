* inv_pair: unit finger pair of the tia stages
.subckt inv_pair IN OUT VDDI VSSI VDD VSS
XMN OUT IN VSSI VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1
XMP OUT IN VDDI VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.8 l=1
.ends
