* switch_n_row3: three switch_n fingers at their box pitch, substrate strip joined by abutment
.subckt switch_n_row3 D1 G1 S1 D2 G2 S2 D3 G3 S3 B
X1 D1 G1 S1 B switch_n
X2 D2 G2 S2 B switch_n
X3 D3 G3 S3 B switch_n
.ends
