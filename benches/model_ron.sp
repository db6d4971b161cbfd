model_ron: switch on-resistance and gate line over the input range, gate loop closed, track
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
set wr_singlescale
set wr_vecnames
dc vsrc 0.1 1.1 0.025
let ron = (v(vh) - v(vin))/10u
let level = v(src)
let gate = v(vg)
wrdata model_ron.txt level ron gate
.endc
.end
