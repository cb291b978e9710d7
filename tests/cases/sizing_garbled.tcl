l 1.0
wn 1.5 wp
