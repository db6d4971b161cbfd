pd: analog-supply current in power-down, clk and clk_seq running
.param vin_dc = 0.6 vin_amp = 0.5 fin = 484.375k vin_phase = 0
.param t_pd = 1 clk_delay = 20n seq_pulses = 200
.include $ROOT/build/rtl/grulla_seq_cosim.model
.include $ROOT/spice/grulla_sampler.spice
.include $ROOT/benches/trim.inc
.include $ROOT/benches/sampler.inc
.include $ROOT/benches/plain_load.inc
.include $ROOT/benches/clk_sine.inc
* rshunt gives the floating power-down nodes a path to ground and adds under 2 nA
.options method=gear rshunt=1e12

.control
set num_threads=1
* trtol back to 7, because ngspice cuts it to 1 for the XSPICE devices and then runs a quarter slower
set xtrtol=7
save i(vdda)
tran 1n 10u 0 1n uic
meas tran charge integ i(vdda) from=5u to=10u
let idda_na = -1e9*charge/5u
echo "idda_na = $&idda_na"
.endc
.end
