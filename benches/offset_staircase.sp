comparator offset hand check: coarse and fine input staircases in one run
xdut inp inn clki en dout vdd 0 comparator
xreference vq vdd 0 vq_reference
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clki 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
binn inn 0 v = v(vq) - 0.15

* inp - inn = base + step * index
vbase base 0 dc -0.3
vstep step 0 dc 0.01
binp inp inn v = v(base) + v(step) * v(index)

* the index steps by one during each falling clock edge, 10 ns from the rising edges
bindex index 0 v = max(0, floor(time/20e-9) - 1 + min(1, (time - 20e-9*floor(time/20e-9))/100e-12))

.control
set num_threads=1

* control vectors must not share a name with a node, which the transient plot would shadow
let start = @vbase[dc]
let pitch = @vstep[dc]
let steps = 61
let decisions = 0
let pass = 1

* pass 1 coarse, pass 2 fine, each of at most 61 steps
let passes = 0
while pass le 2
  let passes = passes + 1
  if passes gt 2
    echo "error: offset staircase: a third pass"
    quit 1
  end
  let stop = steps * 20n
  tran 0.1n $&stop
  let high = 0.8 * v(vdd)[0]
  let low = 0.2 * v(vdd)[0]
  if pass eq 1
    let common = v(inn)[0]
    echo "offset staircase: INN held at $&common V"
  end

  * dout is read 8 ns after each rising edge, when the latch has settled and before the reset
  let k = 0
  let last = -1
  let samples = 0
  while k lt steps
    let samples = samples + 1
    if samples gt 70
      echo "error: offset staircase: more than 70 samples in pass $&pass"
      quit 1
    end
    let at = 18n + k * 20n
    let level = v(vdd)[0] / 2
    * meas prints each result as name = value, which signoff would read as a figure
    meas tran level find v(dout) at=$&at > /dev/null
    * a sample that is missing (failed meas) or undecided stops the run with an error and no vos_mv
    if level gt high
      let bit = 1
    else
      if level lt low
        let bit = 0
      else
        let at_ns = at * 1e9
        echo "error: offset staircase: dout reads $&level V at $&at_ns ns, neither high nor low"
        quit 1
      end
    end
    if k gt 0
      if bit ne previous
        let last = k
      end
    end
    let previous = bit
    let k = k + 1
  end
  let decisions = decisions + steps

  * the last change, so that decisions that flip near the trip give one bracket
  let below = start + (last - 1) * pitch
  let above = start + last * pitch
  let below_mv = floor(below * 1e6 + 0.5) / 1e3
  let above_mv = floor(above * 1e6 + 0.5) / 1e3

  * no trip: the bound of the span that the offset lies beyond
  if pass eq 1
    if last lt 0
      let first_mv = floor(start * 1e6 + 0.5) / 1e3
      let end_mv = floor((start + (steps - 1) * pitch) * 1e6 + 0.5) / 1e3
      if bit eq 1
        let vos_mv = (first_mv + end_mv + abs(first_mv - end_mv)) / 2
        echo "no trip from $&first_mv mV to $&end_mv mV: dout high at every step, the offset lies above the span"
      else
        let vos_mv = (first_mv + end_mv - abs(first_mv - end_mv)) / 2
        echo "no trip from $&first_mv mV to $&end_mv mV: dout low at every step, the offset lies below the span"
      end
      echo "decisions: $&decisions"
      let pass = 2
    else
      echo "coarse bracket: $&below_mv mV to $&above_mv mV"

      * fine staircase in 0.5 mV steps, from 2.5 mV outside the bracket on each side
      let pitch = pitch / 20
      let start = below - 5 * pitch
      let steps = 31
      alter vbase dc = $&start
      alter vstep dc = $&pitch
    end
  else
    if last lt 0
      echo "error: offset staircase: no trip in the fine staircase from $&start V"
      quit 1
    end
    echo "fine bracket: $&below_mv mV to $&above_mv mV"
    echo "decisions: $&decisions"
    let vos_mv = (below_mv + above_mv) / 2
  end
  let pass = pass + 1
end
echo "vos_mv = $&vos_mv"
.endc
.end
