* ring_strip_p: one unit of p+ guard ring, a wire on vss
.subckt ring_strip_p VSS length=2 width=0.41
.ends
