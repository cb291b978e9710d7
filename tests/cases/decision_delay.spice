* decision_delay: dout high while inp is below inn at the rising clki edge, reached rise ns after the edge going up and fall ns going down, as a 100 ps ramp centred on that time, between low and high times the supply
.subckt comparator inp inn clki en dout vdd vss

* time in ns, held from the rising edge
bnow now vss v = time * 1e9
sedge now edge vss clki track_low
cedge edge vss 1f
belapsed elapsed vss v = v(now, vss) - v(edge, vss)

* master tracks while clki is low, slave while it is high; prior tracks
* the slave while clki is low, so it holds the decision before the edge
bwant want vss v = v(inp, inn) < 0 ? 1 : 0
smaster want master vss clki track_low
cmaster master vss 1p
bmaster copied vss v = v(master, vss)
sslave copied slave clki vss track_high
cslave slave vss 1p
bslave held vss v = v(slave, vss)
sprior held prior vss clki track_low
cprior prior vss 1p
.model track_low sw vt={-vdd/2} vh=0 ron=10 roff=1e12
.model track_high sw vt={vdd/2} vh=0 ron=10 roff=1e12

* the new level is taken over a 100 ps ramp centred rise or fall ns after the edge
bdelay delay vss v = v(slave, vss) > v(prior, vss) ? rise : fall
bshare share vss v = min(1, max(0, (v(elapsed, vss) - v(delay, vss)) / 0.1 + 0.5))
bbit bit vss v = v(prior, vss) + (v(slave, vss) - v(prior, vss)) * v(share, vss)
bout dout vss v = (low + (high - low) * v(bit, vss)) * v(vdd, vss)
.ends
