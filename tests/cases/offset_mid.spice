* offset_mid: a comparator whose dout sits at mid-rail within window of trip
.subckt comparator inp inn clki en dout vdd vss
bdecide decide vss v = abs(v(inp, inn) - trip) < window ? v(vdd, vss) / 2 : (v(inp, inn) < trip ? v(vdd, vss) : 0)

* track while clki is high, hold while it is low
shold decide held clki vss hold
chold held vss 1p
.model hold sw vt={vdd/2} vh=0 ron=10 roff=1e12
bout dout vss v = v(held, vss)
.ends
