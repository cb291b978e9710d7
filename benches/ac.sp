receiver ac bench: transimpedance at 1 MHz, bandwidth and group delay variation
xdut in en clk vref vq vout dout vdd 0 rx_top
vdd vdd 0 {vdd}
ven en 0 {vdd}
* clock held low, so the comparator loads vout in reset
vclk clk 0 0
iin 0 in dc 0 ac 1
cpd in 0 0.15p
cpad in 0 0.15p
cload vout 0 50f

* threshold network of the system, no dc load on vq
bref threshold 0 v = v(vq) - 0.15
rref threshold vref 10k
cref vref 0 1p

.control
set num_threads=1
op
let idd_ma = abs(vdd#branch) * 1e3
echo "idd_ma = $&idd_ma"
ac dec 40 1e5 1e10
meas ac zt find vm(vout) at=1e6
let edge = zt / sqrt(2)
let zt_ohm = zt
meas ac f3db when vm(vout)=$&edge fall=1 from=1e6
let bw_mhz = f3db / 1e6
let gd = -deriv(cph(v(vout))) / (2 * pi)
* the grid stops short of the edge, so the edge value is taken as well
meas ac gd_high max gd from=1e6 to=$&f3db
meas ac gd_low min gd from=1e6 to=$&f3db
meas ac gd_edge find gd at=$&f3db
let gd_top = (gd_high + gd_edge + abs(gd_high - gd_edge)) / 2
let gd_bottom = (gd_low + gd_edge - abs(gd_low - gd_edge)) / 2
let gd_var_ps = (gd_top - gd_bottom) * 1e12
echo "zt_ohm = $&zt_ohm"
echo "bw_mhz = $&bw_mhz"
echo "gd_var_ps = $&gd_var_ps"
.endc
.end
