* offset_reference: a stand-in for vq_reference, VQ at share of the supply
.subckt vq_reference VQ VDD VSS
bq VQ VSS v = share * v(VDD, VSS)
.ends
