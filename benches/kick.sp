kick: buffer alone into the converter's switched 2 pF DAC, settling after the switch closes
* vout held at 0.1 V and at 1.1 V; the include closes the DAC switch 0.52 us into each 1 us period
* and resets the plate in between, to vss at 1 us and to 1.2 V at 2 us, so the record holds a
* closing from the plate's operating point (0 V), one after a reset to vss and one after a reset
* to 1.2 V; the post script takes the worst settling time of all six
.param vin_dc = 0.1 clk_delay = 0
.include $ROOT/benches/dac_load.inc

xbias ibias ib_amp ib_buf na nb en en_b vdda 0 grulla_bias
xbuffer vh vout vout ib_buf en en_b vdda 0 grulla_buffer
xw_out vout 0 cparasitic c=60f
xw_vh vh 0 cparasitic c=30f
rna na 0 10k
rnb nb 0 10k
* the plate has no DC path while every switch is off: 1 Gohm gives the operating point one
* (0 V) and moves the plate by less than 1 mV over the record
rdac_dc dac 0 1g

vdda vdda 0 {vdd}
iibias 0 ibias 10u
ven en 0 {vdd}
venb en_b 0 0
vin src 0 {vin_dc}
rsrc src vh 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0.1 1.1
  alterparam vin_dc = $level
  reset
  tran 0.1n 3u
  wrdata kick_vin{$level}.txt v(vout) v(dac_on)
end
.endc
.end
