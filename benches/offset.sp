comparator offset bench: a binary search of single decisions
xdut inp inn clki en dout vdd 0 comparator
xreference vq vdd 0 vq_reference
vdd vdd 0 {vdd}
ven en 0 {vdd}
binn inn 0 v = v(vq) - 0.15
vinput inp inn dc 0

* a decision taken straight from the operating point starts from a tail and
* latch state that the clocked comparator never has, and read up to 0.5 mV off
* the staircase, so each transient runs one cycle at the same input first and
* the decision of the second rising edge, at 20.5 ns, is read
vclk clki 0 pulse(0 {vdd} 0.5n 100p 100p 9.9n 20n)
.option noinit
.save v(dout) v(vq) v(inn)

.control
set num_threads=1

* control vectors must not share a name with a node, which the transient plot would shadow,
* and are all made here, in the constant plot, so that every transient sees them
let supply = @vdd[dc]
let span = 0.3
let grid = 0.5e-3
let points = 1200
let read_at = 28.5n
let stop = 28.6n
let lower = 0
let upper = points
let index = 0
let phase = 0
let decisions = 0
let common = 0
let reference = 0
let level = 0
let bit = 0
let lower_bit = 0
let volts = 0
let mv = 0
let first_mv = 0
let last_mv = 0
let below_mv = 0
let above_mv = 0
let vos_mv = 0

* phase 0 decides at the lower end of the span, phase 1 at the upper end, phase 2 bisects
* 1200 grid steps need at most 13 decisions, and a search still going at 16 is stopped
let limit = 16

while phase lt 3
  if decisions ge limit
    echo "error: offset bench: no bracket after $&limit decisions"
    quit 1
  end
  let volts = (index - points / 2) * grid
  let mv = (index - points / 2) * grid * 1e3
  alter vinput dc = $&volts
  tran 0.1n $&stop
  let decisions = decisions + 1

  if decisions eq 1
    let reference = v(vq)[0]
    let common = v(inn)[0]
    if reference lt 0.3 * supply
      echo "error: offset bench: VQ reads $&reference V, under 30% of the supply: no working vq_reference"
      quit 1
    end
    if reference gt 0.7 * supply
      echo "error: offset bench: VQ reads $&reference V, over 70% of the supply: no working vq_reference"
      quit 1
    end
    echo "offset bench: INN held at $&common V, VQ of $&reference V less 150 mV"
  end

  * a failed meas leaves level at half the supply, which reads as undecided
  let level = supply / 2
  meas tran level find v(dout) at=$&read_at > /dev/null
  if level gt 0.8 * supply
    let bit = 1
  else
    if level lt 0.2 * supply
      let bit = 0
    else
      echo "error: offset bench: dout reads $&level V for $&mv mV, neither high nor low"
      quit 1
    end
  end
  echo "decision at $&mv mV: dout $&bit"
  destroy all

  if phase eq 0
    let lower_bit = bit
    let index = upper
    let phase = 1
  else
    if phase eq 1
      if bit eq lower_bit
        * no trip: the bound of the span that the offset lies beyond
        let first_mv = -span * 1e3
        let last_mv = span * 1e3
        if bit eq 1
          let vos_mv = last_mv
          echo "no trip from $&first_mv mV to $&last_mv mV: dout high at both ends, the offset lies above the span"
        else
          let vos_mv = first_mv
          echo "no trip from $&first_mv mV to $&last_mv mV: dout low at both ends, the offset lies below the span"
        end
        echo "decisions: $&decisions"
        let phase = 3
      else
        let index = floor((lower + upper) / 2)
        let phase = 2
      end
    else
      if bit eq lower_bit
        let lower = index
      else
        let upper = index
      end
      if upper - lower gt 1
        let index = floor((lower + upper) / 2)
      else
        let below_mv = (lower - points / 2) * grid * 1e3
        let above_mv = (upper - points / 2) * grid * 1e3
        let vos_mv = (below_mv + above_mv) / 2
        echo "bracket: $&below_mv mV to $&above_mv mV"
        echo "decisions: $&decisions"
        let phase = 3
      end
    end
  end
end
echo "vos_mv = $&vos_mv"
.endc
.end
