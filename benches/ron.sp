ron: switch on-resistance over the input range, gate loop closed, track
.include $ROOT/benches/trim.inc
.include $ROOT/benches/gate_loop.inc

vbreak vgo vg 0
vsrc src 0 0.6
rsrc src vin 50
itest 0 vh 10u

vtrk trk 0 {vdd}
vtrkb trk_b 0 0
vhld hld 0 0
vdp dp 0 0
vdpb dp_b 0 {vdd}
vdpd dpd 0 {vdd}

.nodeset v(vgo)=2 v(vg)=2
.control
set num_threads=1
dc vsrc 0.1 1.1 0.025
let ron = (v(vh) - v(vin))/10u
set wr_singlescale
set wr_vecnames
wrdata ron.txt ron
let ron_mean = mean(ron)
let flatness = 100*vecmax(abs(ron/ron_mean - 1))
let ron_low = ron[0]
let ron_high = ron[length(ron)-1]
let vid_low = 1e6*(v(na)[0] - v(tap)[0])
let vid_high = 1e6*(v(na)[length(ron)-1] - v(tap)[length(ron)-1])
let vg_high = v(vg)[length(ron)-1]
echo "Ron at 0.1 V: $&ron_low ohm, at 1.1 V: $&ron_high ohm, mean $&ron_mean ohm"
echo "op-amp input at 0.1 V: $&vid_low uV, at 1.1 V: $&vid_high uV"
echo "gate line at 1.1 V: $&vg_high V"
echo "flatness_pct = $&flatness"
echo "ron_mean_ohm = $&ron_mean"
.endc
.end
