pd bench: supply current of rx_top asleep, CLK held low and running, after lit and after dark decisions
xdut in en clk vref vq vout dout vdd 0 rx_top
vdd vdd 0 {vdd}
iin 0 in pwl(0 100u {asleep} 100u {asleep + 0.1n} 0)

* photodiode forward clamp, on a source of its own so that its current
* stays out of i(vdd). rs_int is zeroed as in the kit's own esd diode,
* because its 600e-12 ohm leaves a node that stalls the transient.
vclamp clamp 0 {vdd}
xclamp in clamp sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80 rs_int=0

cpd in 0 0.15p
cpad in 0 0.15p
cload vout 0 50f

* threshold network of the system, no dc load on vq
bref threshold 0 v = v(vq) - 0.15
rref threshold vref 10k
cref vref 0 1p

* awake for four decisions, then asleep from 85 ns, in the low phase of the
* clock. The clock runs on through the sleep while v(running) is 1. After
* 600 ns of sleep the current still falls slowly, so a longer run reads less.
.param asleep=85n stop=685n
.csparam asleep=asleep stop=stop
ven en 0 pwl(0 {vdd} {asleep} {vdd} {asleep + 0.1n} 0)
vrunning running 0 dc 0
vclkrun clkrun 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
bclk clk 0 v = time < asleep ? v(clkrun) : v(running) * v(clkrun)

.control
set num_threads=1

let worst = 0
set under = _
set unit = ua

* runs: name, photocurrent before sleep, clock in sleep, longest step.
* With the clock held nothing moves faster than the leakage, so 1 ns steps
* read within 0.1% of 10 ps ones. A running clock keeps 50 ps, because the
* trapezoidal error at its edges adds a current that grows with the step.
set runs = ( low_lit low_dark running_lit running_dark )
compose lights values 100e-6 0 100e-6 0
compose clocks values 0 0 1 1
compose steps values 1e-9 1e-9 50e-12 50e-12

* the last 100 ns, five whole clock periods
let from = stop - 100n
let fall = asleep + 0.1n
let before_at = asleep - 1n

foreach run 1 2 3 4
  set name = $runs[$run]
  let index = $run - 1
  let light = lights[index]
  let clocked = clocks[index]
  alter @iin[pwl] = [ 0 $&light $&asleep $&light $&fall 0 ]
  alter vrunning dc = $&clocked
  let longest = steps[index]
  tran 20p $&stop 0 $&longest

  let last = time[length(time) - 1]
  if last < stop - 1p
    let last_ns = floor(last * 1e11 + 0.5) / 100
    echo "pd: run $name stopped at $&last_ns ns"
    quit 1
  end

  * DOUT must hold the decision, high after light and low in the dark.
  * meas prints name = value, which signoff would read as a figure, so its
  * output goes nowhere; a failed meas leaves mid-rail, which fails either way
  let supply = v(vdd)[0]
  let want = light gt 0
  if want
    set level = high
    set moved = fell
    set extreme = lowest
  else
    set level = low
    set moved = rose
    set extreme = highest
  end
  let before = supply / 2
  meas tran before find v(dout) at=$&before_at > /dev/null
  let after = v(dout)[length(time) - 1]
  let least = supply / 2
  meas tran least min v(dout) from=$&asleep to=$&stop > /dev/null
  let most = supply / 2
  meas tran most max v(dout) from=$&asleep to=$&stop > /dev/null
  if want
    let held = least
  else
    let held = most
  end
  echo "pd: run $name, DOUT $&before V before sleep, $&after V at its end, $&held V at its $extreme in sleep"

  * distance from the rail that DOUT must leave
  let toward = 0.8 * supply
  if want eq 0
    let before = supply - before
    let held = supply - held
  end
  if before < toward
    echo "pd: run $name, DOUT is not $level before sleep, so the decisions failed"
    quit 1
  end
  if held < toward
    echo "pd: run $name, DOUT $moved during sleep"
    quit 1
  end

  let idd = 1
  meas tran idd avg i(vdd) from=$&from to=$&stop > /dev/null
  let ipd = -idd * 1e6
  if ipd <= 0
    echo "pd: run $name, the receiver draws no current in sleep"
    quit 1
  end
  echo ipd$under$name$under$unit = $&ipd
  if ipd > worst
    let worst = ipd
  end
end

echo "ipd_ua = $&worst"
.endc
.end
