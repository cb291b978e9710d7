* comparator_pair: comp_half_a and comp_half_b mirrored about their common edge,
* at the sizing's sizes of build/netlist/comparator.spice
.subckt comparator_pair INP INN CLKI EN DOUT VDD VSS
xa INP POA XA XB TAIL PS CLKI EN DOUT QB VDD VSS comp_half w_pre=8.405 l_pre=1.0 w_load=4.0 l_load=2.0 w_bias=0.42 l_bias=3.0 w_input=8.405 l_input=1.0 w_latch_n=2.310 w_latch_p=1.465 l_latch=1.0 w_reset=1.0 l_reset=0.5 w_tail=5.900 l_tail=0.5 w_gate_n=1.0 w_gate_p=1.0 l_gate=0.5
xb INN POB XB XA TAIL PS CLKI EN QB DOUT VDD VSS comp_half w_pre=8.405 l_pre=1.0 w_load=4.0 l_load=2.0 w_bias=0.42 l_bias=3.0 w_input=8.405 l_input=1.0 w_latch_n=2.310 w_latch_p=1.465 l_latch=1.0 w_reset=1.0 l_reset=0.5 w_tail=5.900 l_tail=0.5 w_gate_n=1.0 w_gate_p=1.0 l_gate=0.5
.ends comparator_pair
