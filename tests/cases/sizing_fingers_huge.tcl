l 1.0
wn 1.5
wp 5.8
stages {1 {fingers 100000000 segments 3 headers 2 footers 1} 2 {fingers 1 segments 4 headers 1 footers 2} 3 {fingers 3 segments 2 headers 3 footers 3}}
switch {header {w 5.8 l 0.5} footer {w 1.5 l 0.5}}
clamp {w 1.5 l 0.5}
replica {fingers 2 l 1.0 headers 1 footers 2}
segment {w 0.69 l 2.0}
load {source 3e-13 output 5e-14 comparator 1.5e-14}
