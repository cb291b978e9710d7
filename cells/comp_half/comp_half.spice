* comp_half: one half of the pre-amplifier, of the strongarm latch and of the sr latch
.subckt comp_half IN PO GI X Y TAIL PS CLKI EN Q QO VDD VSS w_pre=8.4 l_pre=1.0 w_load=4.0 l_load=2.0 w_bias=0.42 l_bias=3.0 w_input=8.4 l_input=1.0 w_latch_n=12.2 w_latch_p=4.7 l_latch=1.0 w_reset=1.0 l_reset=0.5 w_tail=6.0 l_tail=0.5 w_gate_n=1.0 w_gate_p=1.0 l_gate=0.5
* pre-amplifier, biased while EN is high
XPA PO IN PS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_pre} l={l_pre} ad={0.33*w_pre} as={0.33*w_pre} pd={2*(w_pre+0.33)} ps={2*(w_pre+0.33)}
XPL PO PO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_load} l={l_load} ad={0.33*w_load} as={0.33*w_load} pd={2*(w_load+0.33)} ps={2*(w_load+0.33)}
XPT PS EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_bias} l={l_bias} ad={0.33*w_bias} as={0.33*w_bias} pd={2*(w_bias+0.33)} ps={2*(w_bias+0.33)}
* strongarm latch
XMI P GI TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_input} l={l_input} ad={0.33*w_input} as={0.33*w_input} pd={2*(w_input+0.33)} ps={2*(w_input+0.33)}
XMN X Y P VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_latch_n} l={l_latch} ad={0.33*w_latch_n} as={0.33*w_latch_n} pd={2*(w_latch_n+0.33)} ps={2*(w_latch_n+0.33)}
XMP X Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_latch_p} l={l_latch} ad={0.33*w_latch_p} as={0.33*w_latch_p} pd={2*(w_latch_p+0.33)} ps={2*(w_latch_p+0.33)}
XRX X CLKI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_reset} l={l_reset} ad={0.33*w_reset} as={0.33*w_reset} pd={2*(w_reset+0.33)} ps={2*(w_reset+0.33)}
XRP P CLKI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_reset} l={l_reset} ad={0.33*w_reset} as={0.33*w_reset} pd={2*(w_reset+0.33)} ps={2*(w_reset+0.33)}
XMT TAIL CLKI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_tail} l={l_tail} ad={0.33*w_tail} as={0.33*w_tail} pd={2*(w_tail+0.33)} ps={2*(w_tail+0.33)}
* x drives the nfet next to vss, whose source never moves, so the latch
* state on QO loads both halves alike and adds no hysteresis
XGA Q X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_gate_p} l={l_gate} ad={0.33*w_gate_p} as={0.33*w_gate_p} pd={2*(w_gate_p+0.33)} ps={2*(w_gate_p+0.33)}
XGB Q QO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_gate_p} l={l_gate} ad={0.33*w_gate_p} as={0.33*w_gate_p} pd={2*(w_gate_p+0.33)} ps={2*(w_gate_p+0.33)}
XGC Q QO M VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_gate_n} l={l_gate} ad={0.33*w_gate_n} as={0.33*w_gate_n} pd={2*(w_gate_n+0.33)} ps={2*(w_gate_n+0.33)}
XGD M X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_gate_n} l={l_gate} ad={0.33*w_gate_n} as={0.33*w_gate_n} pd={2*(w_gate_n+0.33)} ps={2*(w_gate_n+0.33)}
.ends
