* defaults, which a deck sets again after this include
.param t_vdda = 0.1u vddd_on = 1 t_pulse = 1
.param vdda_ripple_peak = 0 vddd_ripple_peak = 0 ripple_frequency = 109.375k

xdut vin vout ibias clk clk_seq pd trim0 trim1 trim2 trim3 ready vdda vddd 0 grulla_sampler

* supplies
* the decks start from zero with uic, because the whole circuit's operating point does not converge
* vddd ramps first with pd high, and vdda t_vdda later
* each supply goes through 0.5 ohm onto an on-chip decap, because an ideal source straight on the
* standard cells stops the transient with a time step too small
vdda vdda_ramp 0 pwl(0 0 {t_vdda} 0 {t_vdda + 0.1u} {vdd})
vdda_ripple vdda_pad vdda_ramp sin(0 {vdda_ripple_peak} {ripple_frequency})
rdda vdda_pad vdda 0.5
xdecap_a vdda 0 cap_cmim w=40e-6 l=40e-6 m=1
vddd vddd_ramp 0 pwl(0 0 0.1u {vddd*vddd_on})
vddd_ripple vddd_pad vddd_ramp sin(0 {vddd_ripple_peak} {ripple_frequency})
rddd vddd_pad vddd 0.5
xdecap_d vddd 0 cap_cmim w=40e-6 l=40e-6 m=1
iibias 0 ibias 10u

* input
vsrc src 0 dc {vin_dc} sin({vin_dc} {vin_amp} {fin} 0 0 {vin_phase})
rsrc src vin 50

* clk_seq and pd
vseq seq_src 0 pulse(0 {vddd*vddd_on} 0 0.1n 0.1n 31.15n 62.5n {seq_pulses})
rseq seq_src clk_seq 50
* second pd pulse of 200 ns, after the run unless a deck moves t_pulse
vpd pd_src 0 pwl(0 0 0.1u {vddd*vddd_on} {t_pd} {vddd*vddd_on} {t_pd + 0.1n} 0
+ {t_pulse} 0 {t_pulse + 0.1n} {vddd} {t_pulse + 200n} {vddd} {t_pulse + 200.1n} 0)
rpd pd_src pd 50

* trim pins
vtrim0 trim0 0 {vddd*vddd_on*trim0}
vtrim1 trim1 0 {vddd*vddd_on*trim1}
vtrim2 trim2 0 {vddd*vddd_on*trim2}
vtrim3 trim3 0 {vddd*vddd_on*trim3}
