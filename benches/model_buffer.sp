model_buffer: buffer DC transfer into the 2 pF load
xbias ibias ib_amp ib_buf na nb en en_b vdda 0 grulla_bias
xbuffer vh out out ib_buf en en_b vdda 0 grulla_buffer
xload out 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xw_out out 0 cparasitic c=60f
xw_vh vh 0 cparasitic c=30f
rna na 0 10k
rnb nb 0 10k

vdda vdda 0 {vdd}
iibias 0 ibias 10u
ven en 0 {vdd}
venb en_b 0 0
vsrc src 0 0.6
rsrc src vh 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsrc 0.1 1.1 0.025
let level = v(vh)
let output = v(out)
wrdata model_buffer.txt level output
.endc
.end
