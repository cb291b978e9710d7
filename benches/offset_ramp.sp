comparator offset hand check: a slow ramp of inp through the offset bench's trip
xdut inp inn clki en dout vdd 0 comparator
xreference vq vdd 0 vq_reference
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clki 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
binn inn 0 v = v(vq) - 0.15

* 1 mV per clock period, 20 mV either side of center_mv (the bench's vos_mv, set in the header)
vramp inp inn pwl(0 {center_mv/1000-0.02} 800n {center_mv/1000+0.02})

.control
set num_threads=1
tran 0.1n 800n
let high = 0.8 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let difference = v(inp) - v(inn)

* dout read 8 ns after each rising edge, as in the bench
let k = 0
let previous = 0
let found = 0
let samples = 0
while k lt 40
  let samples = samples + 1
  if samples gt 45
    echo "error: offset ramp: more than 45 samples"
    quit 1
  end
  let edge = 10n + k * 20n
  let at = edge + 8n
  let level = v(vdd)[0] / 2
  meas tran level find v(dout) at=$&at > /dev/null
  if level gt high
    let bit = 1
  else
    if level lt low
      let bit = 0
    else
      let at_ns = at * 1e9
      echo "error: offset ramp: dout reads $&level V at $&at_ns ns, neither high nor low"
      quit 1
    end
  end

  * first fall: the trip lies between this edge and the one before
  if found eq 0
    if previous eq 1
      if bit eq 0
        meas tran now find difference at=$&edge > /dev/null
        let before = edge - 20n
        meas tran then find difference at=$&before > /dev/null
        let ramp_mv = (now + then) / 2 * 1e3
        let edge_ns = edge * 1e9
        echo "dout falls at the edge at $&edge_ns ns"
        let found = 1
      end
    end
  end
  let previous = bit
  let k = k + 1
end
if found eq 0
  echo "error: offset ramp: dout does not fall in the ramp"
  quit 1
end
echo "ramp_mv = $&ramp_mv"
.endc
.end
