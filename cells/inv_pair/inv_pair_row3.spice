* inv_pair_row3: three inv_pair cells at their box pitch, rails joined by abutment
.subckt inv_pair_row3 IN1 OUT1 VDDI1 VSSI1 IN2 OUT2 VDDI2 VSSI2 IN3 OUT3 VDDI3 VSSI3 VDD VSS
X1 IN1 OUT1 VDDI1 VSSI1 VDD VSS inv_pair
X2 IN2 OUT2 VDDI2 VSSI2 VDD VSS inv_pair
X3 IN3 OUT3 VDDI3 VSSI3 VDD VSS inv_pair
.ends
