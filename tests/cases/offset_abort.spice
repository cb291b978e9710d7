* offset_abort: an ideal comparator whose transient fails after abort while inp - inn is above from
.subckt comparator inp inn clki en dout vdd vss
bdecide decide vss v = v(inp, inn) < trip ? v(vdd, vss) : 0

* track while clki is high, hold while it is low
shold decide held clki vss hold
chold held vss 1p
.model hold sw vt={vdd/2} vh=0 ron=10 roff=1e12

* the square root of a negative number stops the transient
bout dout vss v = time < abort || v(inp, inn) < from ? v(held, vss) : sqrt(-1)
.ends
