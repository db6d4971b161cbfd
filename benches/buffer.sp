buffer: buffer phase margin by the Tian probe at its output, and its slew rate, 2 pF load
.param vin_dc = 0.6 vac = 1 iac = 0

xbias ibias ib_amp ib_buf na nb en en_b vdda 0 grulla_bias
xbuffer vh out bo ib_buf en en_b vdda 0 grulla_buffer
vprobe out bo dc 0 ac {vac}
iprobe 0 out dc 0 ac {iac}
xload out 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xw_out out 0 cparasitic c=60f
xw_vh vh 0 cparasitic c=30f
rna na 0 10k
rnb nb 0 10k

vdda vdda 0 {vdd}
iibias 0 ibias 10u
ven en 0 {vdd}
venb en_b 0 0
vin src 0 {vin_dc}
* 1 V step up at 100 ns and down at 600 ns, 0 V in the ac runs
vstep step src pwl(0 0 100n 0 101n 1 600n 1 601n 0)
rsrc step vh 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0.1 0.6 1.1
  alterparam vin_dc = $level
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 30 1 10g
  let vv = v(out)
  let iv = i(vprobe)
  set voltage_plot = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 30 1 10g
  let vi = v(out)
  let ii = i(vprobe)
  let vv = {$voltage_plot}.vv
  let iv = {$voltage_plot}.iv
  wrdata tian_vin{$level}.txt vv iv vi ii
end
* slew rate, 20 to 80% of the output's own step, worse direction
alterparam vin_dc = 0.1
alterparam vac = 0
alterparam iac = 0
reset
tran 0.1n 1.1u
meas tran low find v(out) at=95n
meas tran high find v(out) at=595n
let rise20 = low + 0.2*(high - low)
let rise80 = low + 0.8*(high - low)
meas tran t_rise20 when v(out)=$&rise20 rise=1
meas tran t_rise80 when v(out)=$&rise80 rise=1
meas tran t_fall80 when v(out)=$&rise80 fall=1
meas tran t_fall20 when v(out)=$&rise20 fall=1
let slew_rise = 0.6*(high - low)/(t_rise80 - t_rise20)/1e6
let slew_fall = 0.6*(high - low)/(t_fall20 - t_fall80)/1e6
let slew = slew_rise
if slew_fall < slew_rise
  let slew = slew_fall
end
echo "slew rising $&slew_rise V/us, falling $&slew_fall V/us"
echo "slew_v_per_us = $&slew"
.endc
.end
