* pulse_top: IN on rin to VSS, supply current dark, plus extra at the full 300 uA and late from late_start. VOUT is 1.5 V less z (second times z from 600 ns) times the input, plus bend at the full input on a square law. The transient stops at abort, or at abort_small in the run whose bench peak is under 100 uA.
.subckt rx_top in en clk vref vq vout dout vdd vss
.param halt = {peak < 100u ? abort_small : abort}
rin in vss {rin}
vq vq vss 1.5
rdout dout vss 1meg
bsupply vdd vss i = dark + extra * v(in, vss) / 0.3 + (time >= late_start ? late : 0)
bvout vout vss v = time < halt ? 1.5 - z * (time > 600n ? second : 1) * v(in, vss) / 1k + bend * (v(in, vss) / 0.3) ^ 2 : sqrt(-1)
.ends
