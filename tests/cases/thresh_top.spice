* thresh_top: VOUT and VQ held at set levels, VQ behind rq; broken makes the op fail
.subckt rx_top in en clk vref vq vout dout vdd vss
bvout vout vss v = broken ? sqrt(-1) : out
bvq held vss v = quiet
rq held vq {rq}
rin in vss 10k
rdout dout vss 1meg
.ends
