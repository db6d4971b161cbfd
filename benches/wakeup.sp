wakeup: power-down release to the first flagged sample, one phase and input
.param vin_dc = 1.1 vin_amp = 0 fin = 484.375k vin_phase = 0 t_pd = 0.8625u clk_delay = 62.7n seq_pulses = 30
.include $ROOT/build/rtl/grulla_seq_cosim.model
.include $ROOT/spice/grulla_sampler.spice
.include $ROOT/benches/trim.inc
.include $ROOT/benches/sampler.inc
.include $ROOT/benches/dac_load.inc

* a pulse clock, to place its fall within 0.2 ns of a clk_seq edge
vclk clk_src 0 pulse(0 {vddd} {clk_delay} 0.1n 0.1n 0.4999u 1u)
rclk clk_src clk 50
* rshunt gives floating power-down nodes a path to ground; it adds under 2 nA
.options reltol=1e-5 method=gear rshunt=1e12

.control
set num_threads=1
* ngspice cuts trtol to 1 when XSPICE devices are present; the default of 7 runs a quarter faster
set xtrtol=7
set wr_singlescale
set wr_vecnames
save clk ready vin vout
* wakeup_run.py sets each case's line above and its stop time
tran 0.5n 3.0557u 0 1n uic
wrdata wake.txt v(clk) v(ready) v(vin) v(vout)
.endc
.end
