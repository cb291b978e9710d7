* offset_ideal: an ideal comparator, dout high while inp - inn is below trip (sense 1) or above it (sense -1)
.subckt comparator inp inn clki en dout vdd vss
bdecide decide vss v = (v(inp, inn) - trip) * sense < 0 ? v(vdd, vss) : 0

* track while clki is high, hold while it is low
shold decide held clki vss hold
chold held vss 1p
.model hold sw vt={vdd/2} vh=0 ron=10 roff=1e12
bout dout vss v = v(held, vss)
.ends
