power_up: vdda 20 us after vddd with pd high and both clocks running, then the release
.param vin_dc = 1.1 vin_amp = 0 fin = 484.375k vin_phase = 0
.param t_pd = 20.5u clk_delay = 20n seq_pulses = 440
.include $ROOT/build/rtl/grulla_seq_cosim.model
.include $ROOT/spice/grulla_sampler.spice
.include $ROOT/benches/trim.inc
.include $ROOT/benches/sampler.inc
.include $ROOT/benches/plain_load.inc
.include $ROOT/benches/clk_sine.inc
.param t_vdda = 20u
* rshunt gives the floating power-down nodes a path to ground and adds under 2 nA
.options reltol=1e-5 method=gear rshunt=1e12

.control
set num_threads=1
* trtol back to 7, because ngspice cuts it to 1 for the XSPICE devices and then runs a quarter slower
set xtrtol=7
set wr_singlescale
set wr_vecnames
save clk ready vin vout vdda xdut.en_bias
tran 0.5n 31u 0 1n uic
meas tran ready_early max v(ready) from=0.2u to=20.5u
meas tran bias_early max v(xdut.en_bias) from=0.2u to=20.5u
echo "before the release: ready at most $&ready_early V, en_bias at most $&bias_early V"
if ready_early > 0.3 or bias_early > 0.5
  echo "the macro left power-down before pd fell"
  quit 1
end
wrdata wake.txt v(clk) v(ready) v(vin) v(vout)
.endc
.end
