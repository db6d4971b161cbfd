vddd_off: whole circuit with the core supply at 0 V and vdda present
.param vin_dc = 0.6 vin_amp = 0.5 fin = 484.375k vin_phase = 0
.param t_pd = 1 clk_delay = 20n seq_pulses = 1
.include $ROOT/build/rtl/grulla_seq_cosim.model
.include $ROOT/spice/grulla_sampler.spice
.include $ROOT/benches/trim.inc
.include $ROOT/benches/sampler.inc
.include $ROOT/benches/plain_load.inc
.param vddd_on = 0
vclk clk 0 0
* rshunt gives the floating power-down nodes a path to ground and adds under 2 nA
.options method=gear rshunt=1e12

.control
set num_threads=1
* trtol back to 7, because ngspice cuts it to 1 for the XSPICE devices and then runs a quarter slower
set xtrtol=7
save i(vdda) xdut.en_bias xdut.en_amp xdut.loop_on xdut.clk_a xdut.vg
tran 1n 10u 0 1n uic
meas tran charge integ i(vdda) from=5u to=10u
meas tran bias_max max v(xdut.en_bias) from=5u to=10u
meas tran amp_max max v(xdut.en_amp) from=5u to=10u
meas tran loop_max max v(xdut.loop_on) from=5u to=10u
meas tran clock_max max v(xdut.clk_a) from=5u to=10u
meas tran gate_max max v(xdut.vg) from=5u to=10u
let idda_na = -1e9*charge/5u
echo "en_bias $&bias_max V, en_amp $&amp_max V, loop_on $&loop_max V, clk_a $&clock_max V, vg $&gate_max V at most"
echo "idda_na = $&idda_na"
let awake = (bias_max gt 0.3) + (amp_max gt 0.3) + (loop_max gt 0.3) + (clock_max gt 0.3) + (gate_max gt 0.3)
echo "blocks_awake = $&awake"
.endc
.end
