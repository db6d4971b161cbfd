kick: buffer alone into the converter's switched 2 pF DAC, settling after the switch closes
.param vin_dc = 0.1 clk_delay = 0
.include $ROOT/benches/dac_load.inc

xbias ibias ib_amp ib_buf na nb en en_b vdda 0 grulla_bias
xbuffer vh vout vout ib_buf en en_b vdda 0 grulla_buffer
xw_out vout 0 cparasitic c=60f
xw_vh vh 0 cparasitic c=30f
rna na 0 10k
rnb nb 0 10k
* 1 Gohm gives the plate a DC path while every switch is off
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
  * closings from the plate at 0 V, after a reset to vss and after one to 1.2 V
  tran 0.1n 3u
  wrdata kick_vin{$level}.txt v(vout) v(dac_on)

  * one closing held 4 us with the resets off, for vout's settled value
  let gate_high = @vdac_supply[dc]
  alter @vdac_on[pulse] = [ 0 $&gate_high 0.52u 1n 1n 4u 10u ]
  alter @vdac_on_b[pulse] = [ $&gate_high 0 0.52u 1n 1n 4u 10u ]
  alter @vreset_low[pulse] = [ 0 $&gate_high 10u 1n 1n 12n 10u ]
  alter @vreset_high[pulse] = [ 0 $&gate_high 10u 1n 1n 12n 10u ]
  tran 1n 5u
  wrdata kick_settled_vin{$level}.txt v(vout) v(dac_on)
end
.endc
.end
