l 1.0
wn 1.5
wp 5.8
stages {1 {fingers 2 segments 3 headers 2 footers 1} 2 {fingers 1 segments 4 headers 1 footers 2} 3 {fingers 3 segments 2 headers 3 footers 3}}
switch {header {w 5.8 l 0.5} footer {w 1.5 l 0.5}}
clamp {w 1.5 l 0.5}
replica {fingers 2 l 1.0 headers 1 footers 2}
segment {w 0.69 l 2.0}
load {source 3e-13 output 5e-14 comparator 1.5e-14}
comparator {devices {reset {w 1.0 l 0.5} gate_n {w 1.0 l 0.5} gate_p {w 1.0 l 0.5} load {w 4.0 l 2.0} bias {w 0.42 l 3.0} pre {w 8.405 l 1.0} input {w 8.405 l 1.0} latch_n {w 2.310 l 1.0} latch_p {w 1.465 l 1.0} tail {w 5.900 l 0.5}} expected {sigma_mv 4.734 pre_mv 4.000 load_mv 1.633 pair_mv 1.089 latch_n_mv 1.131 latch_p_mv 1.131 preamp_gain 3.673 preamp_gain_low 3.451 preamp_ua 24.46 preamp_mhz 215.3 gain 1.837 vcm_v 1.4991 vcm_low_v 1.2564 latch_vcm_v 1.7177 latch_vcm_low_v 1.4450 headroom_v 0.4543 tail_drop_v 0.0504} cin {reset 2.12808E-14 decided 2.12655E-14 average 2.127315e-14}}
