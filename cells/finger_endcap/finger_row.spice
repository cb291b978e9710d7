* finger_row: an inv_pair, a header and a footer at a common row height between two end caps
.subckt finger_row IN OUT VDDI VSSI HEADER_D HEADER_G HEADER_S FOOTER_D FOOTER_G FOOTER_S VDD VSS
X1 IN OUT VDDI VSSI VDD VSS inv_pair
X2 HEADER_D HEADER_G HEADER_S VDD switch_p
X3 FOOTER_D FOOTER_G FOOTER_S VSS switch_n
.ends
