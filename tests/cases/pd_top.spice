* pd_top: DOUT high from 10 ns at high x VDD, at low x VDD from fall, and early, then late, drawn from VDD from step; the transient stops at abort
.subckt rx_top in en clk vref vq vout dout vdd vss
rin in vss 10k
vq vq vss 1.65
rout vout vss 1meg
bdout dout vss v = time < abort ? v(vdd, vss) * (time < 10n ? 0 : time < fall ? high : low) : sqrt(-1)
bleak vdd vss i = time < step ? early : late
.ends
