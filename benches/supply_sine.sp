supply sine: VOUT and VOUT minus VQ under a 10 mV, 1 MHz sine on VDD, the hand check of the supply bench
xdut in en clk vref vq vout dout vdd 0 rx_top
vdd vdd 0 sin({vdd} 10m 1meg)
iin 0 in dc 0
cpd in 0 0.15p
cpad in 0 0.15p
cload vout 0 50f

* threshold network of the system, no dc load on vq
bref threshold 0 v = v(vq) - 0.15
rref threshold vref 10k
cref vref 0 1p

cvq vq 0 2p
ven en 0 {vdd}
vclk clk 0 0

.control
set num_threads=1
tran 0.1n 3u 0 1n
let finish = 0
let finish = time[length(time) - 1]
if finish < 3u - 1p
  echo "supply sine: the transient stopped before 3 us"
  quit 1
end

* the first period settles, the next two are read; the offsets of the
* signals drop out of their products over whole periods
let diff = v(vout) - v(vq)
let phase = 2 * pi * 1e6 * time
let supply_sin = v(vdd) * sin(phase)
let supply_cos = v(vdd) * cos(phase)
let out_sin = v(vout) * sin(phase)
let out_cos = v(vout) * cos(phase)
let diff_sin = diff * sin(phase)
let diff_cos = diff * cos(phase)
meas tran supply_a integ supply_sin from=1u to=3u > /dev/null
meas tran supply_b integ supply_cos from=1u to=3u > /dev/null
meas tran out_a integ out_sin from=1u to=3u > /dev/null
meas tran out_b integ out_cos from=1u to=3u > /dev/null
meas tran diff_a integ diff_sin from=1u to=3u > /dev/null
meas tran diff_b integ diff_cos from=1u to=3u > /dev/null

* amplitude of the 1 MHz part, a / 1 us over two periods
let supply_mv = sqrt(supply_a^2 + supply_b^2) * 1e9
let out_mv = sqrt(out_a^2 + out_b^2) * 1e9
let diff_mv = sqrt(diff_a^2 + diff_b^2) * 1e9
echo "supply sine: VDD $&supply_mv mV, VOUT $&out_mv mV, VOUT minus VQ $&diff_mv mV at 1 MHz"

* a part under 1 uV, the voltage tolerance of the transient, is not
* resolved. Each test asks for at least that much, so a nan fails it too
let resolved = supply_mv ge 1e-3
if resolved = 0
  echo "supply sine: VDD carries no 1 MHz signal"
  quit 1
end
let resolved = out_mv ge 1e-3
if resolved = 0
  echo "supply sine: VOUT does not follow VDD at 1 MHz, so its rejection has no value"
  quit 1
end
let resolved = diff_mv ge 1e-3
if resolved = 0
  echo "supply sine: VOUT minus VQ does not follow VDD at 1 MHz, so its rejection has no value"
  quit 1
end

* rejection, positive where VOUT moves less than VDD
let sine_db = -20 * log10(out_mv / supply_mv)
let sine_diff_db = -20 * log10(diff_mv / supply_mv)
echo "sine_db = $&sine_db"
echo "sine_diff_db = $&sine_diff_db"
.endc
.end
