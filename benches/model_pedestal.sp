model_pedestal: held error at DC levels and on sines at two frequencies, gate loop, core, R2, hold cap, clock generator and buffer
.include $ROOT/benches/trim.inc
.include $ROOT/benches/gate_loop.inc

* the buffer on vh, its next stage, with its own load
xbuffer vh vout vout ib_buf en en_b vdda 0 grulla_buffer
xw_vout vout 0 cparasitic c=60f
.include $ROOT/benches/plain_load.inc
.param clk_delay = 20n
vclose vgo vg 0

* clk from the kit buffer on vddd through its level shifter, as in the macro
.include $ROOT/benches/clk_sine.inc
vddd vddd 0 {vddd}
xls_clk clk clk_a clk_a_b vddd vdda 0 grulla_clkshift
xclkgen clk_a trk trk_b hld dp dp_b dpd vdda 0 grulla_clkgen
xw_trk trk 0 cparasitic c=12f
xw_trk_b trk_b 0 cparasitic c=12f
xw_hld hld 0 cparasitic c=10f
xw_dp dp 0 cparasitic c=10f
xw_dp_b dp_b 0 cparasitic c=10f
xw_dpd dpd 0 cparasitic c=10f
xw_clk_a clk_a 0 cparasitic c=15f

* the bench writes the source, one level or sine for each clk fall
.include levels.inc
rsrc src vin 50

.options reltol=1e-5 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save src vin vh vg
* the bench sets the stop time
tran 0.5n 30u 0 2n uic
wrdata model_pedestal.txt v(src) v(vh) v(vg)
.endc
.end
