* inv_pair: unit finger pair of the tia stages
.subckt inv_pair IN OUT VDDI VSSI VDD VSS wn=1.5 wp=5.8 l=1.0
XMN OUT IN VSSI VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.33*wn} as={0.33*wn} pd={2*(wn+0.33)} ps={2*(wn+0.33)}
XMP OUT IN VDDI VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.33*wp} as={0.33*wp} pd={2*(wp+0.33)} ps={2*(wp+0.33)}
.ends
