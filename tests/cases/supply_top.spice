* supply_top: VOUT and VQ about 1.65 V and 1.647 V follow VDD by out and quiet; VOUT rises by rise from up and falls by fall from down, VQ rises by lift from lifted, each for 5 ns; VOUT and VQ creep by creep and creep_q from 210 to 310 ns; both stop at abort
.subckt rx_top in en clk vref vq vout dout vdd vss
rin in vss 10k
rdout dout vss 1meg
bvout vout vss v = time < abort ? 1.65 + out * (v(vdd, vss) - vdd)
+ + rise * (time > up) * (time < up + 5n) - fall * (time > down) * (time < down + 5n)
+ + creep * (time > 210n) * (time - 210n) / 100n : sqrt(-1)
bvq vq vss v = time < abort ? 1.647 + quiet * (v(vdd, vss) - vdd)
+ + lift * (time > lifted) * (time < lifted + 5n)
+ + creep_q * (time > 210n) * (time - 210n) / 100n : sqrt(-1)
.ends
