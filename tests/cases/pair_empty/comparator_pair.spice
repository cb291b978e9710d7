* comparator_pair with no instance
.subckt comparator_pair INP INN CLKI EN DOUT VDD VSS
.ends comparator_pair
