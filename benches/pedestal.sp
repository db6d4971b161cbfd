pedestal: held error over DC input levels, gate loop, core, R2, hold cap, clock generator and buffer
.include $ROOT/benches/trim.inc
.include $ROOT/benches/gate_loop.inc

* buffer on vh with its own load
xbuffer vh vout vout ib_buf en en_b vdda 0 grulla_buffer
xw_vout vout 0 cparasitic c=60f
.include $ROOT/benches/plain_load.inc
.param clk_delay = 20n
vclose vgo vg 0

* clock path as in the macro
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

* eleven levels from 0.1 to 1.1 V, one clk period each
* each step comes 50 ns into track, and the sample is read 10 ns before the next clk rise
vsrc src 0 pwl(0 0.1
+ {clk_delay+2.05u} 0.1 {clk_delay+2.06u} 0.2 {clk_delay+3.05u} 0.2 {clk_delay+3.06u} 0.3
+ {clk_delay+4.05u} 0.3 {clk_delay+4.06u} 0.4 {clk_delay+5.05u} 0.4 {clk_delay+5.06u} 0.5
+ {clk_delay+6.05u} 0.5 {clk_delay+6.06u} 0.6 {clk_delay+7.05u} 0.6 {clk_delay+7.06u} 0.7
+ {clk_delay+8.05u} 0.7 {clk_delay+8.06u} 0.8 {clk_delay+9.05u} 0.8 {clk_delay+9.06u} 0.9
+ {clk_delay+10.05u} 0.9 {clk_delay+10.06u} 1.0 {clk_delay+11.05u} 1.0 {clk_delay+11.06u} 1.1)
rsrc src vin 50

* the run starts from zero, because the operating point fails with the clock generator in
.options reltol=1e-5 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vh vg
tran 0.5n 12.03u 0 1n uic
wrdata pedestal.txt v(vin) v(vh)
.endc
.end
