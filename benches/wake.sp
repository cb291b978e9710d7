wake bench: first right decision after EN from sleep, lit and dark, VQ from either rail
xdut in en clk vref vq vout dout vdd 0 rx_top
vdd vdd 0 {vdd}
bref vref 0 v = v(vq) - 0.15
iin 0 in dc 0
cpd in 0 0.15p
cpad in 0 0.15p
cload vout 0 50f
cvq vq 0 2p

* the clock runs through the sleep, where the gate in rx_top holds the comparator in reset
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* enable in the low clock phase, 5 ns before a rising edge
ven en 0 pwl(0 0 1005n 0 1005.1n {vdd})

* VQ keeps no charge of its own across sleep, so each run sets its start
* level (rail 0 for VSS, 1 for VDD) through 100 ohm until 100 ns and then
* lets go, with no path of its own left until EN
vrail rail 0 dc 0
vhold hold 0 pwl(0 1 100n 1 101n 0)
bpreset vq 0 i = v(hold) * (v(vq) - v(rail) * v(vdd)) / 100

.control
set num_threads=1

* control vectors must not share a name with a node, which the transient plot would shadow
let window = 2000n
let worst = 0

* a variable ends at the next $, so the underscores of the figure names are variables too
set under = _
set unit = ns

foreach light 1 0
  foreach start 0 1
    if $light eq 1
      set kind = lit
      alter iin dc = 100e-6
    else
      set kind = dark
      alter iin dc = 0
    end
    if $start eq 1
      set from = vdd
    else
      set from = vss
    end
    alter vrail dc = $start
    tran 0.1n 3020n

    let supply = v(vdd)[0]
    let half = supply / 2

    * meas prints each result as name = value, which signoff would read as a figure.
    * A failed meas leaves the value set before it, -1 here, which no edge or dout level reads.
    let wake = -1
    meas tran wake when v(en)=$&half rise=1 > /dev/null
    if wake lt 0
      echo "error: wake bench: $kind run from $from, no EN edge"
      quit 1
    end
    let first = -1
    meas tran first when v(clk)=$&half rise=1 from=$&wake > /dev/null
    let second = -1
    meas tran second when v(clk)=$&half rise=2 from=$&wake > /dev/null
    if second lt 0
      echo "error: wake bench: $kind run from $from, fewer than two CLK edges after EN"
      quit 1
    end
    let period = second - first

    * dout read 8 ns after each rising edge in the window, when the latch has settled
    let k = 0
    let wrong = -1
    while first + k * period lt wake + window
      let at = first + k * period + 8n
      let sample = -1
      meas tran sample find v(dout) at=$&at > /dev/null
      let at_ns = at * 1e9
      if sample lt -0.5
        echo "error: wake bench: $kind run from $from, no dout sample at $&at_ns ns"
        quit 1
      end
      if sample gt 0.8 * supply
        let bit = 1
      else
        if sample lt 0.2 * supply
          let bit = 0
        else
          echo "error: wake bench: $kind run from $from, dout reads $&sample V at $&at_ns ns, neither high nor low"
          quit 1
        end
      end
      if bit ne $light
        let wrong = k
      end
      let k = k + 1
    end

    * valid from the edge after the last wrong decision, the window when there is none
    let valid = wrong + 1
    if valid lt k
      let wake_ns = floor((first + valid * period - wake) * 1e11 + 0.5) / 100
      echo "$kind run from $from: valid from edge $&valid of $&k decisions"
    else
      let wake_ns = floor(window * 1e11 + 0.5) / 100
      echo "$kind run from $from: no valid edge in $&k decisions, counted as the window"
    end
    echo $kind$under$from$under$unit = $&wake_ns
    if wake_ns gt worst
      let worst = wake_ns
    end

    * settling of vq to 5 mV of its value at the end of the window
    let final = v(vq)[length(v(vq)) - 1]
    let settle_ns = floor((vecmax(time * (abs(v(vq) - final) gt 5m)) - wake) * 1e11 + 0.5) / 100
    echo "$kind run from $from: vq settles to 5 mV of $&final V in $&settle_ns ns"
  end
end

echo "t_ns = $&worst"
.endc
.end
