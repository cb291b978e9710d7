* bench_tia_standin: 1 kohm to ground and an ideal buffer to VOUT
.subckt tia IN VOUT VQ EN VDD VSS
rin IN VSS 1k
ebuffer VOUT VSS IN VSS 1
rq VQ VSS 1k
.ends
