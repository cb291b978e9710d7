* finger_serpentine_stack_flip: a serpentine between two capped finger rows turned upside down, one below and one above
.subckt finger_serpentine_stack_flip IN1 OUT1 VDDI1 VSSI1 HEADER_D1 HEADER_G1 HEADER_S1 FOOTER_D1 FOOTER_G1 FOOTER_S1 VDD1 VSS A B IN2 OUT2 VDDI2 VSSI2 HEADER_D2 HEADER_G2 HEADER_S2 FOOTER_D2 FOOTER_G2 FOOTER_S2 VDD2
x1 IN1 OUT1 VDDI1 VSSI1 HEADER_D1 HEADER_G1 HEADER_S1 FOOTER_D1 FOOTER_G1 FOOTER_S1 VDD1 VSS finger_row
x2 A B VSS serpentine
x3 IN2 OUT2 VDDI2 VSSI2 HEADER_D2 HEADER_G2 HEADER_S2 FOOTER_D2 FOOTER_G2 FOOTER_S2 VDD2 VSS finger_row
.ends
