* switch_p_row3: three switch_p fingers at their box pitch, n-well strip joined by abutment
.subckt switch_p_row3 D1 G1 S1 D2 G2 S2 D3 G3 S3 B
X1 D1 G1 S1 B switch_p
X2 D2 G2 S2 B switch_p
X3 D3 G3 S3 B switch_p
.ends
