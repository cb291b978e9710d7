* comparator_pair with one half
.subckt comparator_pair INP INN CLKI EN DOUT VDD VSS
xa INP POA XA XB TAIL PS CLKI EN DOUT QB VDD VSS comp_half w_pre=8.405
.ends comparator_pair
