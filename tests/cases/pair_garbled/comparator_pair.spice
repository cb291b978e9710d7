* a schematic whose subcircuit is named for another cell
.subckt comparator INP INN CLKI EN DOUT VDD VSS
xa INP POA XA XB TAIL PS CLKI EN DOUT QB VDD VSS comp_half w_pre=8.405
xb INN POB XB XA TAIL PS CLKI EN QB DOUT VDD VSS comp_half w_pre=8.405
.ends comparator
