* ring_p_serpentine: a serpentine inside a p+ ring, the ring a wire on vss
.subckt ring_p_serpentine A B VSS
x1 A B VSS serpentine
.ends
