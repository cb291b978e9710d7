* ring_strip_n: one unit of n+ guard ring in its n-well, a wire on vdd
.subckt ring_strip_n VDD length=2 width=0.41
.ends
