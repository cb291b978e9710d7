* pd_top: a fake rx_top whose DOUT follows the input and whose supply current is early, then late from step
* the bench's clock selector, so that the fake knows the run from its start
.global running
.subckt rx_top in en clk vref vq vout dout vdd vss
rin in vss 10k
vq vq vss 1.65
rout vout vss 1meg

* input held from before sleep, lit above 0.5 V
bmemory vss memory i = v(en, vss) > 1 ? (v(in, vss) - v(memory, vss)) * 1m : 0
cmemory memory vss 1p
rmemory memory vss 1t

* runs in the bench's order: 0 low_lit, 1 low_dark, 2 running_lit, 3 running_dark
brun run vss v = (v(running) > 0.5 ? 2 : 0) + (v(memory, vss) > 0.5 ? 0 : 1)
bchosen chosen vss v = abs(v(run, vss) - target) < 0.5 ? 1 : 0

* DOUT at its decision from 10 ns, while the chosen run has before, then after from fall (parts of VDD)
bdecision decision vss v = v(chosen, vss) > 0.5 ? (time < fall ? before : after) : (v(memory, vss) > 0.5 ? 1 : 0)
bdout dout vss v = time < abort || v(chosen, vss) < 0.5 ? v(vdd, vss) * (time < 10n ? 0 : v(decision, vss)) : sqrt(-1)

* the chosen run adds extra; in sleep, pump charges from VDD at each rising clock edge
* through a capacitor whose current vsense reads, since ddt() works in the first run only
bleak vdd vss i = time < step ? early : late + extra * v(chosen, vss)
cpump clk pumped {pump}
rpump pumped sense 10k
vsense sense vss 0
bpump vdd vss i = max(i(vsense), 0) * (v(en, vss) < 1 ? 1 : 0)
.ends

* the clamp as 1 Mohm, whose 3.3 uA in sleep must stay out of ipd_ua
.subckt sky130_fd_pr__diode_pd2nw_05v5 a c area=1 perim=1 rs_int=1
rclamp a c 1meg
.ends
