noise: an estimate of the held sample's noise from .noise, track-mode hold node and the buffer alone
.include $ROOT/benches/trim.inc
.include $ROOT/benches/gate_loop.inc

* sampling network in track
vclose vgo vg 0
vsrc src 0 dc 0.6 ac 1
rsrc src vin 50
vtrk trk 0 {vdd}
vtrkb trk_b 0 0
vhld hld 0 0
vdp dp 0 0
vdpb dp_b 0 {vdd}
vdpd dpd 0 {vdd}

* buffer on a held level, with a bias cell of its own
xbias_buf ibias_buf ib_amp_buf ib_buf_alone na_buf nb_buf en en_b vdda 0 grulla_bias
iibias_buf 0 ibias_buf 10u
rna_buf na_buf 0 10k
rnb_buf nb_buf 0 10k
vheld held 0 dc 0.6 ac 1
xbuffer held vout vout ib_buf_alone en en_b vdda 0 grulla_buffer
xload vout 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xw_vout vout 0 cparasitic c=60f

.nodeset v(vgo)=2 v(vg)=2
.control
set num_threads=1
* ngspice has no periodic noise analysis, so the track-mode noise on vh, which the hold edge freezes,
* and the buffer's own noise in hold come from two fixed states and are added in power
noise v(vh) vsrc dec 20 1 10g
let vh_uv = 1e6*onoise_total
* each analysis opens a plot of its own, so the first figure crosses over as a variable
set vh_value = $&vh_uv
noise v(vout) vheld dec 20 1 10g
let buffer_uv = 1e6*onoise_total
let vh_uv = $vh_value
let total_uv = sqrt(vh_uv^2 + buffer_uv^2)
let snr = 20*log10(0.5/sqrt(2)/(total_uv*1e-6))
echo "estimate from .noise: track-mode hold node $&vh_uv uV rms, buffer on a held level $&buffer_uv uV rms"
echo "vh_noise_uv = $&vh_uv"
echo "buffer_noise_uv = $&buffer_uv"
echo "noise_uv = $&total_uv"
echo "snr_db = $&snr"
.endc
.end
