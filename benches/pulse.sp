pulse bench: supply current and large-signal transimpedance of rx_top under light pulses
xdut in en clk vref vq vout dout vdd 0 rx_top
vdd vdd 0 {vdd}
ven en 0 {vdd}

* threshold network of the system, no dc load on vq
bref threshold 0 v = v(vq) - 0.15
rref threshold vref 10k
cref vref 0 1p

cpd in 0 0.15p
cpad in 0 0.15p
cload vout 0 50f
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* two dark periods, then pulses 100 ns wide at half height. Each starts and
* ends 2 ns before a rising clock edge, when VOUT has left the reset kick.
.param peak=300u start=408n period=200n width=100n edge=1n
.csparam peak=peak start=start period=period width=width
iin 0 in pulse(0 {peak} {start} {edge} {edge} {width - edge} {period})

* photodiode forward clamp, on a source of its own so that its current
* stays out of i(vdd). rs_int is zeroed as in the kit's own esd diode,
* because its 600e-12 ohm leaves a node that stalls the transient.
vclamp clamp 0 {vdd}
xclamp in clamp sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80 rs_int=0

.control
set num_threads=1

* meas prints name = value, which signoff would read as a figure, so its
* output goes nowhere. A failed meas leaves the value set before it, which
* is no current for an average and a rising step for a VOUT.
let stop = start + 2 * period
tran 20p $&stop 0 50p
let last = time[length(time) - 1]
if last < stop
  echo "pulse: the large-signal run stopped at $&last s, before $&stop s"
  quit 1
end

* i(vdd) is negative while the receiver draws current
let from = start - 2 * period
let dark_avg = 0
meas tran dark_avg avg i(vdd) from=$&from to=$&start > /dev/null
let lit_avg = 0
meas tran lit_avg avg i(vdd) from=$&start to=$&stop > /dev/null
let dark_ma = -dark_avg * 1e3
let lit_ma = -lit_avg * 1e3
if dark_ma <= 0
  echo "pulse: the receiver draws $&dark_ma mA in the dark"
  quit 1
end
if lit_ma <= 0
  echo "pulse: the receiver draws $&lit_ma mA under the pulses"
  quit 1
end

* the second pulse, from its start to its end
let before = start + period
let after = before + width
let large_before = -1e30
meas tran large_before find v(vout) at=$&before > /dev/null
let large_after = 1e30
meas tran large_after find v(vout) at=$&after > /dev/null
let in_v = 1e30
meas tran in_v find v(in) at=$&after > /dev/null

* the clamp diode, its current i(vclamp) flowing out of IN
let in_peak = 1e30
meas tran in_peak max v(in) from=$&start to=$&stop > /dev/null
let clamp_peak = 1e30
meas tran clamp_peak max i(vclamp) from=$&start to=$&stop > /dev/null
let clamp_avg = 1e30
meas tran clamp_avg avg i(vclamp) from=$&start to=$&stop > /dev/null
let supply = v(vdd)[0]
let in_peak_v = in_peak
let in_over_v = in_peak - supply
let clamp_peak_ua = clamp_peak * 1e6
let clamp_avg_ua = clamp_avg * 1e6
echo "pulse: IN peaks at $&in_peak_v V, $&in_over_v V above VDD, the clamp carries $&clamp_peak_ua uA at most"
let large_step = large_after - large_before
let large_ua = peak * 1e6

* vectors live in their plot, so values cross runs as variables
set large_step = "$&large_step"
set dark_ma = "$&dark_ma"
set lit_ma = "$&lit_ma"
set in_v = "$&in_v"
set in_peak_v = "$&in_peak_v"
set in_over_v = "$&in_over_v"
set clamp_peak_ua = "$&clamp_peak_ua"
set clamp_avg_ua = "$&clamp_avg_ua"
set before = "$&before"
set after = "$&after"
set large_ua = "$&large_ua"

* the same pulses at 10 uA, up to the end of the second
alterparam peak=10u
reset
tran 20p $after 0 50p
let last = time[length(time) - 1]
if last < $after
  echo "pulse: the small-signal run stopped at $&last s, before $after s"
  quit 1
end
let small_before = -1e30
meas tran small_before find v(vout) at=$before > /dev/null
let small_after = 1e30
meas tran small_after find v(vout) at=$after > /dev/null
let small_step = small_after - small_before
let small_ua = peak * 1e6
let large_step = $large_step
let large_ua = $large_ua
echo "pulse: VOUT moves by $&small_step V under $&small_ua uA and by $&large_step V under $&large_ua uA"
if small_step >= 0
  echo "pulse: VOUT does not fall under the small-signal pulse"
  quit 1
end
if large_step >= 0
  echo "pulse: VOUT does not fall under the large-signal pulse"
  quit 1
end

let zt_small_ohm = -small_step / small_ua * 1e6
let zt_large_ohm = -large_step / large_ua * 1e6
let gain_drop_db = 20 * log10(zt_small_ohm / zt_large_ohm)
let dark_ma = $dark_ma
let lit_ma = $lit_ma
let idd_ma = dark_ma
if lit_ma > dark_ma
  let idd_ma = lit_ma
end
echo "dark_ma = $&dark_ma"
echo "lit_ma = $&lit_ma"
echo "idd_ma = $&idd_ma"
echo "zt_small_ohm = $&zt_small_ohm"
echo "zt_large_ohm = $&zt_large_ohm"
echo "gain_drop_db = $&gain_drop_db"
echo "in_v = $in_v"
echo "in_peak_v = $in_peak_v"
echo "in_over_v = $in_over_v"
echo "clamp_peak_ua = $clamp_peak_ua"
echo "clamp_avg_ua = $clamp_avg_ua"
.endc
.end
