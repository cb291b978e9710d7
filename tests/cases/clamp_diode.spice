* clamp_diode: a stand-in for the kit's pd2nw diode in bench tests, no current up to 0.5 V forward, then 1 kohm. Its parameters are accepted and unused.
.subckt sky130_fd_pr__diode_pd2nw_05v5 a c area=1 perim=1 rs_int=1
bdiode a c i = v(a, c) > 0.5 ? (v(a, c) - 0.5) / 1k : 0
.ends
