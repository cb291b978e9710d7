* offset_flip: a comparator whose decision flips back and forth below trip, low from trip - 2 flip to trip - flip
.subckt comparator inp inn clki en dout vdd vss
bdecide decide vss v = (v(inp, inn) < trip - 2*flip) || (v(inp, inn) >= trip - flip && v(inp, inn) < trip) ? v(vdd, vss) : 0

* track while clki is high, hold while it is low
shold decide held clki vss hold
chold held vss 1p
.model hold sw vt={vdd/2} vh=0 ron=10 roff=1e12
bout dout vss v = v(held, vss)
.ends
