* offset_reference_open: a garbled vq_reference that drives an inner node and leaves VQ open
.subckt vq_reference VQ VDD VSS
bq q VSS v = 0.5 * v(VDD, VSS)
.ends
