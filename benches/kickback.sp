kickback bench: VOUT disturbance from comparator clocking, and the clocked trip point
xdut in en clk vref vq vout dout vdd 0 rx_top
vdd vdd 0 {vdd}
ven en 0 {vdd}
iin 0 in dc 0 ac 1
vbase base 0 0
vstep step 0 0
bstair 0 in i = v(base) + v(step) * floor(time / 20n)
cpd in 0 0.15p
cpad in 0 0.15p

* photodiode forward clamp, on a source of its own so that its current
* stays out of i(vdd). rs_int is zeroed as in the kit's own esd diode,
* because its 600e-12 ohm leaves a node that stalls the transient.
vclamp clamp 0 {vdd}
xclamp in clamp sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80 rs_int=0
cload vout 0 50f

* threshold network of the system, no dc load on vq
bref threshold 0 v = v(vq) - 0.15
rref threshold vref 10k
cref vref 0 1p

* clock runs until the time on node until, then is held low
vclkrun clkrun 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
vuntil until 0 400e-9
bclk clk 0 v = time < v(until) ? v(clkrun) : 0

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let zt_ohm = mag(v(vout))
let static_ua = (op1.v(vout) - op1.v(vref)) / zt_ohm * 1e6
echo "zt_ohm = $&zt_ohm"
echo "static_ua = $&static_ua"
* vectors live in their plot, so figures cross analyses as variables
set zt = "$&zt_ohm"
set static = "$&static_ua"

* meas prints name = value, which signoff would read as a figure, so its
* output goes nowhere

* dark, clock running, then held low
tran 20p 700n 0 50p
meas tran run_high max v(vout) from=200n to=400n > /dev/null
meas tran run_low min v(vout) from=200n to=400n > /dev/null
meas tran held_high max v(vout) from=500n to=700n > /dev/null
meas tran held_low min v(vout) from=500n to=700n > /dev/null
let kick_mv = ((run_high - run_low) - (held_high - held_low)) * 1e3
echo "kick_mv = $&kick_mv"

* coarse staircase of input current, one step a period, clock running;
* it starts below zero so that a trip pulled under zero is found
alter vuntil dc = 1
alter vbase dc = -60e-6
alter vstep dc = 2e-6
tran 20p 1430n 0 50p
let start = -60e-6
let step = 2e-6
let steps = 71
meas tran supply find v(vdd) at=5n > /dev/null
let k = 0
let trip = -1
let samples = 0
while k < steps
  let samples = samples + 1
  if samples > 80
    echo "error: kickback bench: more than 80 samples in the coarse staircase"
    quit 1
  end
  let t = 18n + k * 20n
  * a failed meas leaves sample at mid-rail, so it stops the run below
  let sample = supply / 2
  meas tran sample find v(dout) at=$&t > /dev/null
  if sample > 0.2 * supply
    if sample < 0.8 * supply
      echo "kickback: DOUT undecided at coarse step $&k"
      quit 1
    end
  end
  if sample < 0.2 * supply
    let trip = k + 1
  end
  let k = k + 1
end
if trip < 1
  echo "kickback: DOUT is high from the first coarse step, so the trip lies below -60 uA"
  quit 1
end
if trip > steps - 1
  echo "kickback: DOUT never rises, so the trip lies above 80 uA"
  quit 1
end
meas tran in_peak max v(in) > /dev/null
meas tran clamp_peak max i(vclamp) > /dev/null
let clamp_ua = clamp_peak * 1e6
echo "kickback: IN peaks at $&in_peak V on the coarse staircase, the clamp carries $&clamp_ua uA at most"
let low = start + (trip - 1) * step
echo "kickback: coarse trip between $&low A and one step above"
let base = low - 2 * step
set base = "$&base"

* fine staircase from two coarse steps below the bracket to two above it,
* so that a last rise above a high coarse sample is still seen
alter vbase dc = $base
alter vstep dc = 0.1e-6
tran 20p 2030n 0 50p
let start = $base
let step = 0.1e-6
let steps = 101
meas tran supply find v(vdd) at=5n > /dev/null
let k = 0
let trip = -1
let samples = 0
while k < steps
  let samples = samples + 1
  if samples > 110
    echo "error: kickback bench: more than 110 samples in the fine staircase"
    quit 1
  end
  let t = 18n + k * 20n
  * a failed meas leaves sample at mid-rail, so it stops the run below
  let sample = supply / 2
  meas tran sample find v(dout) at=$&t > /dev/null
  if sample > 0.2 * supply
    if sample < 0.8 * supply
      echo "kickback: DOUT undecided at fine step $&k"
      quit 1
    end
  end
  if sample < 0.2 * supply
    let trip = k + 1
  end
  let k = k + 1
end
if trip < 1
  echo "kickback: the fine staircase starts above the trip"
  quit 1
end
if trip > steps - 1
  echo "kickback: the fine staircase ends below the trip"
  quit 1
end
let trip_ua = (start + (trip - 0.5) * step) * 1e6
let shift_mv = ($static - trip_ua) * $zt * 1e-3
echo "trip_ua = $&trip_ua"
echo "trip_shift_mv = $&shift_mv"
.endc
.end
