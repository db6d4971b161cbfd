grulla_r2_code8: R2 from vin to tap at code 8, bias current into top
xr2 top vin tap t0 t0_b t1 t1_b t2 t2_b t3 t3_b vdda vss grulla_r2

vdda vdda 0 {vdd}
vss vss 0 0
vin vin 0 0.6
ib 0 top 12.5u

* code 8
vt3 t3 0 {vdd}
vt3b t3_b 0 0
vt2 t2 0 0
vt2b t2_b 0 {vdd}
vt1 t1 0 0
vt1b t1_b 0 {vdd}
vt0 t0 0 0
vt0b t0_b 0 {vdd}

.control
set num_threads=1
op
let r_code8 = (v(tap) - v(vin))/12.5u
let r_total = (v(top) - v(vin))/12.5u
echo "whole string: $&r_total ohm"
echo "r_ohm = $&r_code8"
.endc
.end
