* ring_strip_p_row3: three strips end to end
.subckt ring_strip_p_row3 VSS
X1 VSS ring_strip_p
X2 VSS ring_strip_p
X3 VSS ring_strip_p
.ends
