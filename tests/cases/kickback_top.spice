* kickback_top: the fake tia and comparator, the clock passed straight to clki
.subckt rx_top in en clk vref vq vout dout vdd vss
xtia in vout vq en vdd vss tia
xcomparator vout vref clk dout vdd vss comparator
.ends
