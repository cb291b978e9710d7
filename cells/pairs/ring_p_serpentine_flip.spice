* ring_p_serpentine_flip: a serpentine inside a p+ ring, turned by 180 degrees, the ring a wire on vss
.subckt ring_p_serpentine_flip A B VSS
x1 A B VSS serpentine
.ends
