wake bench: first right decision after EN from sleep, lit, dark and near the threshold, VQ from either rail
xdut in en clk vref vq vout dout vdd 0 rx_top
vdd vdd 0 {vdd}
iin 0 in dc 0 ac 1
cpd in 0 0.15p
cpad in 0 0.15p

* photodiode forward clamp, on a source of its own so that its current
* stays out of i(vdd). rs_int is zeroed as in the kit's own esd diode,
* because its 600e-12 ohm leaves a node that stalls the transient.
vclamp clamp 0 {vdd}
xclamp in clamp sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80 rs_int=0
cload vout 0 50f
cvq vq 0 2p

* threshold network of the system, no dc load on vq
bref threshold 0 v = v(vq) - 0.15
rref threshold vref 10k
cref vref 0 1p

* the clock runs through the sleep, where the gate in rx_top holds the comparator in reset
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* op and ac take the dc values of ven and vhold (awake, VQ free), while each
* transient starts from their pwl values (asleep, VQ held at its rail).
* EN rises in the low clock phase, 5 ns before a rising edge
ven en 0 dc {vdd} pwl(0 0 305n 0 305.1n {vdd})

* VQ keeps no charge of its own across sleep, so each run sets its start
* level (rail 0 for VSS, 1 for VDD) through 100 ohm until 100 ns and then
* lets go, with no path of its own left until EN
vrail rail 0 dc 0
vhold hold 0 dc 0 pwl(0 1 100n 1 101n 0)
bpreset vq 0 i = v(hold) * (v(vq) - v(rail) * v(vdd)) / 100

.control
set num_threads=1

* control vectors are made before the first analysis, in the constant plot,
* which every later plot sees; a name shared with a node would be shadowed
let window = 1000n
let worst = 0
let vout_v = -1
let vref_v = -1
let supply = 0
let hertz = 0
let zt = 0
let want = -1

* a variable ends at the next $, so the underscores of the figure names are variables too
set under = _
set unit = ns

* runs: name, decision it must read, start rail of VQ, photocurrent
set runs = ( lit_vss lit_vdd dark_vss dark_vdd near_lit_vss near_dark_vdd )
compose reads values 1 1 0 0 1 0
compose rails values 0 1 0 1 0 1
compose currents values 100e-6 100e-6 0 0 0 0

* static trip, awake and dark, as the kickback bench finds it
op
let supply = v(vdd)
let vout_v = v(vout)
let vref_v = v(vref)
let inside = 0
if vout_v gt 0
  if vout_v lt supply
    if vref_v gt 0
      if vref_v lt supply
        let inside = 1
      end
    end
  end
end
if inside eq 0
  echo "error: wake bench: no static trip, VOUT or VREF is missing or outside the rails"
  quit 1
end
ac lin 1 1meg 1meg
let hertz = real(frequency)
if hertz ne 1e6
  echo "error: wake bench: no static trip, the ac at 1 MHz did not run"
  quit 1
end
let zt = mag(v(vout))
if zt gt 0
  let static = (vout_v - vref_v) / zt
else
  echo "error: wake bench: no static trip, Z_T at 1 MHz is not positive"
  quit 1
end
let currents[4] = 1.25 * static
let currents[5] = 0.75 * static

* a collapsed receiver (footer_open) has a static trip of milliamps, so the
* near runs keep to the 300 uA of the largest photocurrent of any bench
if currents[4] gt 300e-6
  let currents[4] = 300e-6
  echo "near-threshold lit run held to 300 uA"
end
if currents[5] gt 300e-6
  let currents[5] = 300e-6
  echo "near-threshold dark run held to 300 uA"
end
let static_ua = static * 1e6
let high_ua = currents[4] * 1e6
let low_ua = currents[5] * 1e6
echo "static_ua = $&static_ua"
echo "near-threshold runs at $&high_ua uA and $&low_ua uA, Z_T $&zt ohm"

foreach run 1 2 3 4 5 6
  set name = $runs[$run]
  let index = $run - 1
  let want = reads[index]
  let start = rails[index]
  let current = currents[index]
  alter iin dc = $&current
  alter vrail dc = $&start
  tran 0.1n 1320n

  let supply = v(vdd)[0]
  let half = supply / 2

  * meas prints each result as name = value, which signoff would read as a figure.
  * A failed meas leaves the value set before it, -1 here, which no edge or dout level reads.
  let wake = -1
  meas tran wake when v(en)=$&half rise=1 > /dev/null
  if wake lt 0
    echo "error: wake bench: run $name, no EN edge"
    quit 1
  end
  let first = -1
  meas tran first when v(clk)=$&half rise=1 from=$&wake > /dev/null
  let second = -1
  meas tran second when v(clk)=$&half rise=2 from=$&wake > /dev/null
  if second lt 0
    echo "error: wake bench: run $name, fewer than two CLK edges after EN"
    quit 1
  end
  let period = second - first

  * dout read 8 ns after each rising edge in the window, when the latch has settled
  let k = 0
  let wrong = -1
  let samples = 0
  while first + k * period lt wake + window
    let samples = samples + 1
    if samples gt 60
      echo "error: wake bench: run $name, more than 60 samples in the window"
      quit 1
    end
    let at = first + k * period + 8n
    let sample = -1
    meas tran sample find v(dout) at=$&at > /dev/null
    let at_ns = at * 1e9
    if sample lt -0.5
      echo "error: wake bench: run $name, no dout sample at $&at_ns ns"
      quit 1
    end
    if sample gt 0.8 * supply
      let bit = 1
    else
      if sample lt 0.2 * supply
        let bit = 0
      else
        echo "error: wake bench: run $name, dout reads $&sample V at $&at_ns ns, neither high nor low"
        quit 1
      end
    end
    if bit ne want
      let wrong = k
    end
    let k = k + 1
  end

  * valid from the edge after the last wrong decision, the window when there is none
  let valid = wrong + 1
  if valid lt k
    let wake_ns = floor((first + valid * period - wake) * 1e11 + 0.5) / 100
    echo "run $name: valid from edge $&valid of $&k decisions"
  else
    let wake_ns = floor(window * 1e11 + 0.5) / 100
    echo "run $name: no valid edge in $&k decisions, counted as the window"
  end
  echo $name$under$unit = $&wake_ns
  if wake_ns gt worst
    let worst = wake_ns
  end

  * settling of vq to 5 mV of its value at the end of the window
  let final = v(vq)[length(v(vq)) - 1]
  let settle_ns = floor((vecmax(time * (abs(v(vq) - final) gt 5m)) - wake) * 1e11 + 0.5) / 100
  echo "run $name: vq settles to 5 mV of $&final V in $&settle_ns ns"

  * the charge that VREF has lagged its source, over the swing it makes,
  * gives the time constant of the network with the comparator's INN on it
  let lag = v(threshold) - v(vref)
  let end = wake + window
  let area = 0
  meas tran area integ lag from=$&wake to=$&end > /dev/null
  let before = 0
  meas tran before find v(vref) at=$&wake > /dev/null
  let after = 0
  meas tran after find v(vref) at=$&end > /dev/null
  let tau_ns = area / (after - before) * 1e9
  echo "run $name: vref follows its source with a time constant of $&tau_ns ns over a swing of $&before V to $&after V"

  * the clamp diode carries the photocurrent in sleep, and after EN
  * only the charge of its junction
  let in_peak = 0
  meas tran in_peak max v(in) > /dev/null
  let asleep = wake - 1n
  let clamp_sleep = 0
  meas tran clamp_sleep find i(vclamp) at=$&asleep > /dev/null
  let clamp_ua = clamp_sleep * 1e6
  echo "run $name: IN peaks at $&in_peak V, the clamp carries $&clamp_ua uA 1 ns before EN"
end

echo "t_ns = $&worst"
.endc
.end
