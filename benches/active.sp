active: current of both supplies and the bias pin while sampling
.param vin_dc = 0.6 vin_amp = 0.5 fin = 484.375k vin_phase = 0
.param t_pd = 0.3u clk_delay = 20n seq_pulses = 52
.include $ROOT/build/rtl/grulla_seq_cosim.model
.include $ROOT/spice/grulla_sampler.spice
.include $ROOT/benches/trim.inc
.include $ROOT/benches/sampler.inc
.include $ROOT/benches/dac_load.inc
.include $ROOT/benches/clk_sine.inc
* rshunt gives the floating power-down nodes a path to ground and adds under 2 nA
.options method=gear rshunt=1e12

.control
set num_threads=1
* trtol back to 7, because ngspice cuts it to 1 for the XSPICE devices and then runs a quarter slower
set xtrtol=7
save i(vdda) i(vddd) ready vddd
tran 1n 15u 0 1n uic
meas tran ready_level find v(ready) at=4.9u
meas tran vddd_level find v(vddd) at=4.9u
meas tran charge_a integ i(vdda) from=5u to=15u
meas tran charge_d integ i(vddd) from=5u to=15u
let idda = -charge_a/10u
let iddd = -charge_d/10u
let idd_ua = 1e6*(idda + iddd + 10u)
echo "vdda $&idda A, vddd $&iddd A, bias pin 10 uA"
if ready_level > 0.5*vddd_level
  echo "idd_ua = $&idd_ua"
else
  echo "ready is low in the averaging window, no figure"
end
.endc
.end
