supply bench: VDD to VOUT rejection at 1 MHz and the VOUT excursion after a 100 mV VDD step
xdut in en clk vref vq vout dout vdd 0 rx_top
vdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 10n {vdd} 11n {vdd + 0.1})
iin 0 in dc 0
cpd in 0 0.15p
cpad in 0 0.15p
cload vout 0 50f

* threshold network of the system, no dc load on vq
bref threshold 0 v = v(vq) - 0.15
rref threshold vref 10k
cref vref 0 1p

* the largest load the system may hang on VQ, which makes VQ lag VOUT most
cvq vq 0 2p

* EN is a logic input driven from outside the block, so it stays a stiff
* high while the supply moves
ven en 0 {vdd}

* clock held low, so the comparator loads vout in reset
vclk clk 0 0

.control
set num_threads=1

* rejection at 1 MHz
ac lin 1 1meg 1meg
let points = 0
let points = length(v(vout))
if points < 1
  echo "supply: the ac analysis gave no result"
  quit 1
end
if mag(v(vdd)) = 0
  echo "supply: VDD carries no ac signal"
  quit 1
end
if mag(v(vout)) = 0
  echo "supply: VOUT does not follow VDD at all, so its rejection has no value"
  quit 1
end
if mag(v(vout) - v(vq)) = 0
  echo "supply: VOUT minus VQ does not follow VDD at all, so its rejection has no value"
  quit 1
end
* rejection, positive where VOUT moves less than VDD
let psrr_db = -db(v(vout) / v(vdd))
let psrr_diff_db = -db((v(vout) - v(vq)) / v(vdd))
* vectors live in their plot, so figures cross analyses as variables
set psrr = "$&psrr_db"
set psrr_diff = "$&psrr_diff_db"

* step at 10 ns, read until 310 ns
tran 20p 310n 0 50p
let finish = 0
let finish = time[length(time) - 1]
if finish < 310n - 1p
  let finish_ns = finish * 1e9
  echo "supply: the transient stopped at $&finish_ns ns, before 310 ns"
  quit 1
end
let diff = v(vout) - v(vq)

* meas prints name = value, which signoff would read as a figure, so its
* output goes nowhere
meas tran before find v(vout) at=10n > /dev/null
meas tran before_diff find diff at=10n > /dev/null
meas tran high max v(vout) from=10n to=310n > /dev/null
meas tran low min v(vout) from=10n to=310n > /dev/null
meas tran high_diff max diff from=10n to=310n > /dev/null
meas tran low_diff min diff from=10n to=310n > /dev/null

* a response still moving at the end may peak after the window
meas tran end_high max v(vout) from=210n to=310n > /dev/null
meas tran end_low min v(vout) from=210n to=310n > /dev/null
meas tran end_high_diff max diff from=210n to=310n > /dev/null
meas tran end_low_diff min diff from=210n to=310n > /dev/null
let creep_mv = (end_high - end_low) * 1e3
let creep_diff_mv = (end_high_diff - end_low_diff) * 1e3
if creep_mv > 1
  echo "supply: VOUT still moves by $&creep_mv mV in the last 100 ns"
  quit 1
end
if creep_diff_mv > 1
  echo "supply: VOUT minus VQ still moves by $&creep_diff_mv mV in the last 100 ns"
  quit 1
end

* peak excursion, the larger of the rise and the fall
let rise_mv = (high - before) * 1e3
let fall_mv = (before - low) * 1e3
let rise_diff_mv = (high_diff - before_diff) * 1e3
let fall_diff_mv = (before_diff - low_diff) * 1e3
let step_mv = rise_mv
if fall_mv > rise_mv
  let step_mv = fall_mv
end
let step_diff_mv = rise_diff_mv
if fall_diff_mv > rise_diff_mv
  let step_diff_mv = fall_diff_mv
end
let before_mv = before * 1e3
let before_diff_mv = before_diff * 1e3
echo "supply: VOUT from $&before_mv mV rises $&rise_mv mV and falls $&fall_mv mV after the step"
echo "supply: VOUT minus VQ from $&before_diff_mv mV rises $&rise_diff_mv mV and falls $&fall_diff_mv mV after the step"

echo "psrr_db = $psrr"
echo "psrr_diff_db = $psrr_diff"
echo "step_mv = $&step_mv"
echo "step_diff_mv = $&step_diff_mv"
.endc
.end
