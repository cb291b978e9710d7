l 1.0
wn 1.5
wp 5.8
stages {1 {fingers 2 segments 3 headers 2 footers 1} 2 {fingers 1 segments 4 headers 1 footers 2} 3 {fingers 3 segments 2 headers 3 footers 3}}
switch {header {w 5.8 l 0.5} footer {w 1.5 l 0.5}}
clamp {w 1.5 l 0.5}
replica {fingers 2 l 1.0 headers 1 footers 2}
segment {w 0.69 l 2.0}
load {source 3e-13 output 5e-14 comparator 1.5e-14}
comparator {devices {reset {w 1.0 l 0.5} gate_n {w 1.0 l 0.5} gate_p {w 1.0 l 0.5} input {w 8.405 l 1.0} latch_n {w 17.840 l 1.0} latch_p {w 6.485 l 1.0} tail {w 4.205 l 0.5}} expected {sigma_mv 4.308 pair_mv 4.000 latch_n_mv 1.131 latch_p_mv 1.131 gain 2.427 vcm_v 1.4991 vcm_low_v 1.2564 headroom_v 0.2848 tail_drop_v 0.0316} cin {reset 1.07531E-14 decided 2.60827E-14 average 1.84179e-14}}
