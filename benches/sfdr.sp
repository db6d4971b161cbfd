sfdr: whole sampler into the converter's DAC, 64 coherent samples of 484.375 kHz at 1 MS/s
.param vin_dc = 0.6 vin_amp = 0.5 fin = 484.375k vin_phase = 0
.param t_pd = 0.3u clk_delay = 20n seq_pulses = 52
.include $ROOT/build/rtl/grulla_seq_cosim.model
.include $ROOT/spice/grulla_sampler.spice
.include $ROOT/benches/trim.inc
.include $ROOT/benches/sampler.inc
.include $ROOT/benches/dac_load.inc
.include $ROOT/benches/clk_sine.inc
* rshunt gives floating power-down nodes a path to ground; it adds under 2 nA
.options reltol=1e-5 method=gear rshunt=1e12

.control
set num_threads=1
* ngspice cuts trtol to 1 when XSPICE devices are present; the default of 7 runs a quarter faster
set xtrtol=7
save vout vin ready vddd dac xdut.vg xdut.vh
* a 2 ns step limit is taken only while it moves sfdr by under 0.1 dB against reltol 1e-6 with 1 ns
tran 0.5n 68.05u 0 2n uic
* wall time and memory into the log
rusage
meas tran ready_level find v(ready) at=4.9u
meas tran vddd_level find v(vddd) at=4.9u
if ready_level > 0.5*vddd_level
  wrdata vout.txt v(vout)
  wrdata vh.txt v(xdut.vh)
  wrdata dac.txt v(dac)
  wrdata transient.txt v(vin) v(xdut.vg) v(xdut.vh) v(vout)
else
  echo "ready is low when the record starts, no record written"
end
.endc
.end
