# the largest sizing of the narrow search space in tests/size.test
wn 1.5
switch {header {w 5.8 l 0.5} footer {w 1.5 l 0.5}}
clamp {w 1.5 l 0.5}
segment {w 0.69 l 2.0}
load {source 3e-13 output 5e-14 comparator 1.5e-14}
l 1
wp 5.820
stages {1 {fingers 4 segments 4 headers 7 footers 7} 2 {fingers 4 segments 20 headers 7 footers 7} 3 {fingers 4 segments 4 headers 7 footers 7}}
replica {fingers 1 l 1 headers 1 footers 1}
