pd_pulse: pd raised for 200 ns in mid-hold while sampling, then the second wake-up
.param vin_dc = 0.6 vin_amp = 0.5 fin = 484.375k vin_phase = 0
.param t_pd = 0.3u clk_delay = 20n seq_pulses = 200
.include $ROOT/build/rtl/grulla_seq_cosim.model
.include $ROOT/spice/grulla_sampler.spice
.include $ROOT/benches/trim.inc
.include $ROOT/benches/sampler.inc
.include $ROOT/benches/plain_load.inc
.include $ROOT/benches/clk_sine.inc
* clk falls at 6.52 us, so the pulse starts 250 ns into that hold
.param t_pulse = 6.77u
* rshunt gives the floating power-down nodes a path to ground and adds under 2 nA
.options reltol=1e-5 method=gear rshunt=1e12

.control
set num_threads=1
* trtol back to 7, because ngspice cuts it to 1 for the XSPICE devices and then runs a quarter slower
set xtrtol=7
set wr_singlescale
set wr_vecnames
save clk ready vin vout vddd xdut.bias_en xdut.amp_en xdut.loop_en xdut.force_track xdut.clk_en
+ xdut.en_bias xdut.en_amp xdut.loop_on
tran 0.5n 17.5u 0 1n uic
meas tran ready_before find v(ready) at=6.76u
meas tran ready_after find v(ready) at=6.80u
meas tran logic_after max v(xdut.bias_en) from=6.80u to=6.96u
meas tran amp_logic max v(xdut.amp_en) from=6.80u to=6.96u
meas tran loop_logic max v(xdut.loop_en) from=6.80u to=6.96u
meas tran gate_logic max v(xdut.clk_en) from=6.80u to=6.96u
meas tran bias_after find v(xdut.en_bias) at=6.85u
meas tran amp_after find v(xdut.en_amp) at=6.85u
meas tran loop_after find v(xdut.loop_on) at=6.85u
echo "ready $&ready_before V before the pulse, $&ready_after V 30 ns into it"
echo "during the pulse, at most: bias_en $&logic_after, amp_en $&amp_logic, loop_en $&loop_logic, clk_en $&gate_logic V"
echo "at 80 ns into it: en_bias $&bias_after, en_amp $&amp_after, loop_on $&loop_after V"
let missed = (ready_before lt 0.6) + (ready_after gt 0.3) + (logic_after gt 0.3) + (amp_logic gt 0.3)
let missed = missed + (loop_logic gt 0.3) + (gate_logic gt 0.3) + (bias_after gt 0.3) + (amp_after gt 0.3) + (loop_after gt 0.3)
echo "pd_pulse_failures = $&missed"
wrdata wake.txt v(clk) v(ready) v(vin) v(vout)
.endc
.end
