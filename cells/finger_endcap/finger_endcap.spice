* finger_endcap: end of a finger row
.subckt finger_endcap VSS
.ends
