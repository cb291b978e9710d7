* switch_p: header or clamp finger
.subckt switch_p D G S B w=5.8 l=0.5
XM D G S B sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l} ad={0.33*w} as={0.33*w} pd={2*(w+0.33)} ps={2*(w+0.33)}
.ends
