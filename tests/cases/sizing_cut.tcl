l 1.0
wn 1.5
wp 5.8
stages {1 {fingers 2 segments 3 headers 2 footers 1} 2 {fingers 1 segments 4 headers 1 footers 2} 3 