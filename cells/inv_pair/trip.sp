inv_pair self-bias point at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include inv_pair.spice
vdd vdd 0 3.3
x1 out out vdd 0 vdd 0 inv_pair
.control
set num_threads=1
op
print v(out) i(vdd)
.endc
.end
