pd bench: supply current of rx_top asleep, after lit decisions
xdut in en clk vref vq vout dout vdd 0 rx_top
vdd vdd 0 {vdd}
bref vref 0 v = v(vq) - 0.15
cpd in 0 0.15p
cpad in 0 0.15p
cload vout 0 50f

* lit for four decisions, then asleep from 85 ns with the clock held low
ven en 0 pwl(0 {vdd} 85n {vdd} 85.1n 0)
iin 0 in pwl(0 100u 85n 100u 85.1n 0)
vclkrun clkrun 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
bclk clk 0 v = time < 85n ? v(clkrun) : 0

.control
set num_threads=1
tran 20p 1085n 0 50p

* meas prints name = value, which signoff would read as a figure, so its
* output goes nowhere; a failed meas leaves mid-rail, which stops the run
meas tran supply find v(vdd) at=5n > /dev/null
let before = supply / 2
meas tran before find v(dout) at=84n > /dev/null
let after = supply / 2
meas tran after find v(dout) at=1085n > /dev/null
let least = supply / 2
meas tran least min v(dout) from=85n to=1085n > /dev/null
echo "pd: DOUT $&before V before sleep, $&after V at its end, $&least V at its lowest in sleep"
if before < 0.8 * supply
  echo "pd: DOUT is not high before sleep, so the lit decisions failed"
  quit 1
end
if least < 0.8 * supply
  echo "pd: DOUT fell during sleep"
  quit 1
end
if after < 0.8 * supply
  echo "pd: DOUT is not high at the end of sleep"
  quit 1
end

* the last 100 ns of 1 us asleep
meas tran idd avg i(vdd) from=985n to=1085n > /dev/null
let ipd_ua = -idd * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
