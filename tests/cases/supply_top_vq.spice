* supply_top_vq: supply_top with VQ behind rq
.subckt rx_top in en clk vref vq vout dout vdd vss
rin in vss 10k
rdout dout vss 1meg
bvout vout vss v = time < abort ? 1.65 + out * (v(vdd, vss) - vdd)
+ + rise * (time > up) * (time < up + 5n) - fall * (time > down) * (time < down + 5n)
+ + creep * (time > 210n) * (time - 210n) / 100n : sqrt(-1)
bvq held vss v = time < abort ? 1.647 + quiet * (v(vdd, vss) - vdd)
+ + lift * (time > lifted) * (time < lifted + 5n)
+ + creep_q * (time > 210n) * (time - 210n) / 100n : sqrt(-1)
rq held vq {rq}
.ends
