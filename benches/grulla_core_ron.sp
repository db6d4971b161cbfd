core_ron: M1 on-resistance through the track pass at a fixed gate drive, core alone
xcore vin vh na vg trk trk_b hld dp dp_b dpd vg_off vdda vss grulla_core

vdda vdda 0 {vdd}
vss vss 0 0
vgate vg 0 2.0
vsrc vin 0 0.6
itest 0 vh 10u
ireplica 0 na 12.5u

vtrk trk 0 {vdd}
vtrkb trk_b 0 0
vhld hld 0 0
vdp dp 0 0
vdpb dp_b 0 {vdd}
vdpd dpd 0 {vdd}
voff vg_off 0 0

.control
set num_threads=1
op
let ron_ohm = (v(vh) - v(vin))/10u
echo "ron_ohm = $&ron_ohm"
.endc
.end
