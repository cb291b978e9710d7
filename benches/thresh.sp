thresh bench: dark VOUT minus VQ at the operating point
xdut in en clk vref vq vout dout vdd 0 rx_top
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
iin 0 in dc 0
cpd in 0 0.15p
cpad in 0 0.15p
cload vout 0 50f

* threshold network of the system, no dc load on vq
bref threshold 0 v = v(vq) - 0.15
rref threshold vref 10k
cref vref 0 1p

.control
set num_threads=1
op

* a failed op or a missing node leaves these defaults outside the rails,
* which stops the run below
let supply = 0
let vout_v = -1
let vq_v = -1
let supply = v(vdd)
let vout_v = v(vout)
let vq_v = v(vq)
echo "thresh: VOUT $&vout_v V, VQ $&vq_v V, VDD $&supply V"
let inside = 0
if vout_v > 0
  if vout_v < supply
    if vq_v > 0
      if vq_v < supply
        let inside = 1
      end
    end
  end
end
if inside = 0
  echo "thresh: VOUT or VQ is missing or not between the rails"
  quit 1
end

let err_mv = (vout_v - vq_v) * 1e3
echo "err_mv = $&err_mv"
.endc
.end
