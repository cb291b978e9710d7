* switch_n: footer finger
.subckt switch_n D G S B w=1.5 l=0.5
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} ad={0.33*w} as={0.33*w} pd={2*(w+0.33)} ps={2*(w+0.33)}
.ends
