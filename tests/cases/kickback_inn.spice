* kickback_inn: the ideal comparator, drawing inn_kick from inn while clki is high
.subckt comparator inp inn clki dout vdd vss
bdecide decide vss v = v(inp, inn) < offset ? v(vdd, vss) : 0

* late clock on a matched line
tlag clki vss late vss z0=50 td={lag}
rlag late vss 50

* master tracks while the late clock is low, slave while it is high
smaster decide master vss late open_high
cmaster master vss 1p
bcopy copy vss v = v(master, vss)
sslave copy slave late vss open_low
cslave slave vss 1p
.model open_high sw vt={-vdd/2} vh=0 ron=10 roff=1e12
.model open_low sw vt={vdd/2} vh=0 ron=10 roff=1e12
bout dout vss v = v(slave, vss)

bkick inn vss i = inn_kick * v(clki, vss) / v(vdd, vss)
.ends
