* the whole sampler in its bench: 50 ohm source, bias current and trim pins; the deck adds the load
* the deck sets vin_dc, vin_amp, fin, vin_phase (degrees), t_pd, clk_delay and seq_pulses, and includes the top level and trim.inc
* a deck that sets t_vdda, vddd_on, t_pulse or a ripple does so after this file

* defaults: vdda 0.1 us after vddd, the core supply on, no second pd pulse, no supply ripple
.param t_vdda = 0.1u vddd_on = 1 t_pulse = 1
.param vdda_ripple_peak = 0 vddd_ripple_peak = 0 ripple_frequency = 109.375k

xdut vin vout ibias clk clk_seq pd trim0 trim1 trim2 trim3 ready vdda vddd 0 grulla_sampler

* power-up in the order of the Ports rule: pd is high while vddd rises over 0.1 us, then vdda
* over the next 0.1 us; the deck releases pd at t_pd, after both are in range. The decks start
* from zero with uic: the whole circuit's operating point does not converge (see the failures)
* supplies through their pad and bond-wire resistance, decoupled on chip; an ideal source straight
* on the switching std cells stops the transient with a time step too small
vdda vdda_ramp 0 pwl(0 0 {t_vdda} 0 {t_vdda + 0.1u} {vdd})
vdda_ripple vdda_pad vdda_ramp sin(0 {vdda_ripple_peak} {ripple_frequency})
rdda vdda_pad vdda 0.5
xdecap_a vdda 0 cap_cmim w=40e-6 l=40e-6 m=1
vddd vddd_ramp 0 pwl(0 0 0.1u {vddd*vddd_on})
vddd_ripple vddd_pad vddd_ramp sin(0 {vddd_ripple_peak} {ripple_frequency})
rddd vddd_pad vddd 0.5
xdecap_d vddd 0 cap_cmim w=40e-6 l=40e-6 m=1
iibias 0 ibias 10u
vsrc src 0 dc {vin_dc} sin({vin_dc} {vin_amp} {fin} 0 0 {vin_phase})
rsrc src vin 50

* clk_seq and power-down with 0.1 ns edges; t_pd is at least 0.3 us, and the deck drives clk
vseq seq_src 0 pulse(0 {vddd*vddd_on} 0 0.1n 0.1n 31.15n 62.5n {seq_pulses})
rseq seq_src clk_seq 50
* a second pd pulse of 200 ns at t_pulse, after the run unless a deck moves it
vpd pd_src 0 pwl(0 0 0.1u {vddd*vddd_on} {t_pd} {vddd*vddd_on} {t_pd + 0.1n} 0
+ {t_pulse} 0 {t_pulse + 0.1n} {vddd} {t_pulse + 200n} {vddd} {t_pulse + 200.1n} 0)
rpd pd_src pd 50

vtrim0 trim0 0 {vddd*vddd_on*trim0}
vtrim1 trim1 0 {vddd*vddd_on*trim1}
vtrim2 trim2 0 {vddd*vddd_on*trim2}
vtrim3 trim3 0 {vddd*vddd_on*trim3}
