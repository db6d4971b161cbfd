* converter's switched DAC on vout
* the plate is sampled 10 ns before the end of hold and reset in track, to vss and to 1.2 V by turns
.param t_dac_on = {clk_delay + 0.52u}
.param t_dac_off = {clk_delay + 0.99u}
.param t_reset = {clk_delay + 1u}

xdac_n vout dac_on dac 0 sg13_hv_nmos w=8u l=0.45u ng=2
xdac_p vout dac_on_b dac dac_supply sg13_hv_pmos w=16u l=0.45u ng=2
xdac dac 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xw_dac dac 0 cparasitic c=30f

* reset devices, both nMOS with 2 V or more of gate drive
xreset_low dac reset_low 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xreset_high dac reset_high dac_ref 0 sg13_hv_nmos w=8u l=0.45u ng=2
vdac_ref dac_ref 0 1.2

* switch drive at the analog supply's level from sources of its own, 1 ns edges through 200 ohm;
* each reset lies just after clk's rise, inside the track edge's own burst of short steps
vdac_supply dac_supply 0 {vdd}
vdac_on dac_on_src 0 pulse(0 {vdd} {t_dac_on} 1n 1n {t_dac_off - t_dac_on - 1n} 1u)
vdac_on_b dac_on_b_src 0 pulse({vdd} 0 {t_dac_on} 1n 1n {t_dac_off - t_dac_on - 1n} 1u)
vreset_low reset_low_src 0 pulse(0 {vdd} {t_reset} 1n 1n 12n 2u)
vreset_high reset_high_src 0 pulse(0 {vdd} {t_reset + 1u} 1n 1n 12n 2u)
rdac_on dac_on_src dac_on 200
rdac_on_b dac_on_b_src dac_on_b 200
rreset_low reset_low_src reset_low 200
rreset_high reset_high_src reset_high 200
