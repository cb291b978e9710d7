* kickback_tia: in held at 1 V, vout = 1.62 V - z * i(in) behind rout, vq at 1.65 V
.subckt tia in vout vq en vdd vss
vq vq vss 1.65
vsense in held 0
vheld held vss 1
bamp drive vss v = 1.62 - z * i(vsense)
rout drive vout {rout}
.ends
