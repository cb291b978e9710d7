comparator decision time for a 1 mV input, both senses
xdut inp inn clki en dout vdd 0 comparator
xreference vq vdd 0 vq_reference
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clki 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
binn inn 0 v = v(vq) - 0.15

* the first decision sets the latch low, the second and third are timed
vinp inp inn pwl(0 1m 20n 1m 20.1n -1m 40n -1m 40.1n 1m)

.control
set num_threads=1
tran 10p 70n 0 20p
let common = v(inn)[0]
echo "decision bench: INN held at $&common V"
let half = v(vdd)[0] / 2

* a failed meas leaves -1, which no edge reads
let edge_first = -1
meas tran edge_first when v(clki)=$&half rise=2 > /dev/null
let edge_second = -1
meas tran edge_second when v(clki)=$&half rise=3 > /dev/null
let rise_at = -1
meas tran rise_at when v(dout)=$&half rise=1 from=25n > /dev/null
let fall_at = -1
meas tran fall_at when v(dout)=$&half fall=1 from=45n > /dev/null
if edge_second lt 0
  echo "error: decision bench: fewer than three CLKI edges"
  quit 1
end
if rise_at lt 0
  echo "error: decision bench: DOUT does not rise across VDD/2 after 25 ns"
  quit 1
end
if fall_at lt 0
  echo "error: decision bench: DOUT does not fall across VDD/2 after 45 ns"
  quit 1
end

* the latch must decide while CLKI is high, before the reset phase
let drop_first = -1
meas tran drop_first when v(clki)=$&half fall=2 > /dev/null
let drop_second = -1
meas tran drop_second when v(clki)=$&half fall=3 > /dev/null
if drop_second lt 0
  echo "error: decision bench: CLKI does not fall after its third edge"
  quit 1
end
if rise_at gt drop_first
  echo "error: decision bench: DOUT rises only after CLKI has fallen"
  quit 1
end
if fall_at gt drop_second
  echo "error: decision bench: DOUT falls only after CLKI has fallen"
  quit 1
end
let decide_rise_ns = (rise_at - edge_first) * 1e9
let decide_fall_ns = (fall_at - edge_second) * 1e9
echo "decide_rise_ns = $&decide_rise_ns"
echo "decide_fall_ns = $&decide_fall_ns"
.endc
.end
