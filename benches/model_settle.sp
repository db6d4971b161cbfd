model_settle: buffer into the converter's switched DAC, vh held at each sample of the record and tracking between, read at the sampling instant
.param clk_delay = 20n
xbias ibias ib_amp ib_buf na nb en en_b vdda 0 grulla_bias
xbuffer vh vout vout ib_buf en en_b vdda 0 grulla_buffer
xhold vh 0 grulla_hold
xw_vout vout 0 cparasitic c=60f
xw_vh vh 0 cparasitic c=30f
xw_ib_buf ib_buf 0 cparasitic c=15f
rna na 0 10k
rnb nb 0 10k
.include $ROOT/benches/dac_load.inc

vdda vdda 0 {vdd}
iibias 0 ibias 10u
ven en 0 {vdd}
venb en_b 0 0

* the bench writes vh's source: the record's sine in track, its value at the fall through the hold
.include steps.inc
rsrc src vh 50

.options reltol=1e-5 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vh vout
* the bench sets the stop time
tran 0.5n 30u 0 2n uic
wrdata model_settle.txt v(vh) v(vout)
.endc
.end
