* the drawn comparator_pair under the name and ports of the comparator
.subckt comparator INP INN CLKI EN DOUT VDD VSS
xpair INP INN CLKI EN DOUT VDD VSS comparator_pair
.ends comparator
