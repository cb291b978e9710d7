* wake_pattern: dout right from a time after EN that depends on the run, wrong again in a flip window and at mid-rail in a mid window; vout of out - z i(in) for the static trip
.subckt rx_top in en clk vref vq vout dout vdd vss
rin in vss 1k
cinn vref vss {cinn}

* awake output, out at no input; broken makes the op fail
bvout vout vss v = broken ? sqrt(-1) : out - z * v(in, vss) / 1k

* time of the EN edge in us, held from the moment EN rises
bnow now vss v = time * 1e6
swoke now woke vss en track_low
cwoke woke vss 1p
belapsed elapsed vss v = v(en, vss) > v(vdd, vss) / 2 ? (v(now, vss) - v(woke, vss)) * 1e3 : -1

* replica: 10 kohm to 1.5 V while EN is high, floating in sleep
bq vss vq i = v(en, vss) > v(vdd, vss) / 2 ? (1.5 - v(vq, vss)) / 10k : 0
rleak vq vss 1g

* the run is told by its input (over 50 uA lit, under 1 uA dark, near the
* trip between) and by the level of VQ at the EN edge
bcopy copy vss v = v(vq, vss)
sstart copy start vss en track_low
cstart start vss 1p
bupper upper vss v = v(start, vss) > v(vdd, vss) / 2 ? 1 : 0
bright right vss v = v(in, vss) > 0.05 ? (v(upper, vss) > 0.5 ? lit_vdd : lit_vss) : (v(in, vss) < 1m ? (v(upper, vss) > 0.5 ? dark_vdd : dark_vss) : (v(upper, vss) > 0.5 ? near_dark_vdd : near_lit_vss))

* the fake's own trip current decides light, and before its right time a run reads the other way
blight light vss v = v(in, vss) > trip * 1k ? 1 : 0
bgood good vss v = v(elapsed, vss) >= v(right, vss) && !(v(elapsed, vss) >= flip_from && v(elapsed, vss) < flip_to) ? 1 : 0
bbit bit vss v = v(good, vss) > 0.5 ? v(light, vss) : 1 - v(light, vss)
bdecide decide vss v = v(elapsed, vss) >= mid_from && v(elapsed, vss) < mid_to ? v(vdd, vss) / 2 : (v(bit, vss) > 0.5 ? high * v(vdd, vss) : low * v(vdd, vss))

* master tracks while clk is low, slave while it is high, so dout holds the decision at the rising edge
smaster decide master vss clk track_low
cmaster master vss 1p
bmaster copied vss v = v(master, vss)
sslave copied slave clk vss track_high
cslave slave vss 1p
.model track_low sw vt={-vdd/2} vh=0 ron=10 roff=1e12
.model track_high sw vt={vdd/2} vh=0 ron=10 roff=1e12

* the square root of a negative number stops the transient at abort
bout dout vss v = time < abort ? v(slave, vss) : sqrt(-1)
.ends
