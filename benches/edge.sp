edge: hold edge of the clock path against the core supply, vddd at its corner value plus and minus 10 mV
.include $ROOT/benches/trim.inc
.include $ROOT/benches/gate_loop.inc
.param clk_delay = 20n vddd_step = 10m
vclose vgo vg 0

* clk at the corner's own vddd, so only the clock path sees the step
vclk clk_src 0 pulse(0 {vddd} {clk_delay} 0.1n 0.1n 0.4999u 1u)
rclk clk_src clk 50
vddd vddd 0 {vddd + vddd_step}
vclk_en clk_en 0 {vddd + vddd_step}
vforce force_track 0 0
xgate clk_core clk clk_en force_track vddd 0 sg13g2_a21o_1
xls_clk clk_core clk_a clk_a_b vddd vdda 0 grulla_clkshift
xclkgen clk_a trk trk_b hld dp dp_b dpd vdda 0 grulla_clkgen
xw_trk trk 0 cparasitic c=12f
xw_trk_b trk_b 0 cparasitic c=12f
xw_hld hld 0 cparasitic c=10f
xw_dp dp 0 cparasitic c=10f
xw_dp_b dp_b 0 cparasitic c=10f
xw_dpd dpd 0 cparasitic c=10f
xw_clk_a clk_a 0 cparasitic c=15f

* two periods at 0.1 V for the loop to settle, then 1.1 V from 50 ns into the third track
vsrc src 0 pwl(0 0.1 {clk_delay+3.05u} 0.1 {clk_delay+3.06u} 1.1)
rsrc src vin 50

.options reltol=1e-5 method=gear
.control
set num_threads=1
save vin xcore.g1 clk clk_src
tran 0.5n 3.6u 0 1n uic
* meas rounds an instant to 1 ps at 3 us, so each edge is taken as its delay from clk's fall
let overdrive = v(xcore.g1) - v(vin)
let clk_level = v(clk) - 0.5*vecmax(v(clk_src))
meas tran low_up trig clk_level val=0 fall=1 td=2.5u targ overdrive val=0.7 fall=1 td=2.5u
meas tran high_up trig clk_level val=0 fall=1 td=3.5u targ overdrive val=0.7 fall=1 td=3.5u
* reset drops the first run's vectors, so its delays are kept as variables
let low_ps = low_up*1e12
let high_ps = high_up*1e12
set low_first = $&low_ps
set high_first = $&high_ps
alterparam vddd_step = -10m
reset
tran 0.5n 3.6u 0 1n uic
let overdrive = v(xcore.g1) - v(vin)
let clk_level = v(clk) - 0.5*vecmax(v(clk_src))
meas tran low_down trig clk_level val=0 fall=1 td=2.5u targ overdrive val=0.7 fall=1 td=2.5u
meas tran high_down trig clk_level val=0 fall=1 td=3.5u targ overdrive val=0.7 fall=1 td=3.5u
let low_shift = abs(low_down*1e12 - $low_first)/20
let high_shift = abs(high_down*1e12 - $high_first)/20
let delay_ns = (low_down*1e12 + $low_first)/2000
echo "edge_delay_ns = $&delay_ns"
echo "edge_low_ps_per_mv = $&low_shift"
echo "edge_high_ps_per_mv = $&high_shift"
let worst = low_shift
if high_shift > low_shift
  let worst = high_shift
end
echo "edge_ps_per_mv = $&worst"
.endc
.end
