model_wake: enables stepped as the sequencer steps them, the gate line, hold node and buffer settling in track
.param t_bias = 0.5u vin_dc = 1.1
.include $ROOT/benches/trim.inc

* enables stepped as the sequencer steps them, each through its level shifter
vddd vddd 0 {vddd}
vbias_en bias_en 0 pwl(0 0 {t_bias} 0 {t_bias + 0.1n} {vddd})
vamp_en amp_en 0 pwl(0 0 {t_bias + 62.5n} 0 {t_bias + 62.6n} {vddd})
vloop_en loop_en 0 pwl(0 0 {t_bias + 312.5n} 0 {t_bias + 312.6n} {vddd})
vclk_en clk_en 0 pwl(0 0 {t_bias + 312.5n} 0 {t_bias + 312.6n} {vddd})
vforce force_track 0 pwl(0 0 {t_bias + 312.5n} 0 {t_bias + 312.6n} {vddd} {t_bias + 500n} {vddd} {t_bias + 500.1n} 0)
* clk high from before the loop starts to the end of the run, so the line settles in track
vclk clk 0 pwl(0 0 {t_bias + 0.2u} 0 {t_bias + 0.2001u} {vddd})
xgate clk_core clk clk_en force_track vddd 0 sg13g2_a21o_1

xls_bias bias_en en_bias en_bias_b vddd vdda 0 grulla_levelshift
xls_amp amp_en en_amp en_amp_b vddd vdda 0 grulla_levelshift
xls_loop loop_en loop_on vg_off vddd vdda 0 grulla_levelshift
xls_clk clk_core clk_a clk_a_b vddd vdda 0 grulla_clkshift
xls_trim0 trim0 t0 t0_b vddd vdda 0 grulla_levelshift
xls_trim1 trim1 t1 t1_b vddd vdda 0 grulla_levelshift
xls_trim2 trim2 t2 t2_b vddd vdda 0 grulla_levelshift
xls_trim3 trim3 t3 t3_b vddd vdda 0 grulla_levelshift
vtrim0 trim0 0 {vddd*trim0}
vtrim1 trim1 0 {vddd*trim1}
vtrim2 trim2 0 {vddd*trim2}
vtrim3 trim3 0 {vddd*trim3}

xbias ibias ib_amp ib_buf na nb en_bias en_bias_b vdda 0 grulla_bias
xclkgen clk_a trk trk_b hld dp dp_b dpd vdda 0 grulla_clkgen
xopamp na tap vg ib_amp en_amp en_amp_b vdda 0 grulla_opamp
xcore vin vh na vg trk trk_b hld dp dp_b dpd vg_off vdda 0 grulla_core
xr2 nb vin tap t0 t0_b t1 t1_b t2 t2_b t3 t3_b vdda 0 grulla_r2
xhold vh 0 grulla_hold
xbuffer vh vout vout ib_buf en_amp en_amp_b vdda 0 grulla_buffer
xload vout 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* wire loads as in the top level
xw_vin vin 0 cparasitic c=40f
xw_vg vg 0 cparasitic c=25f
xw_na na 0 cparasitic c=8f
xw_nb nb 0 cparasitic c=8f
xw_tap tap 0 cparasitic c=6f
xw_vh vh 0 cparasitic c=30f
xw_vout vout 0 cparasitic c=60f
xw_trk trk 0 cparasitic c=12f
xw_trk_b trk_b 0 cparasitic c=12f
xw_hld hld 0 cparasitic c=10f
xw_dp dp 0 cparasitic c=10f
xw_dp_b dp_b 0 cparasitic c=10f
xw_dpd dpd 0 cparasitic c=10f
xw_clk_a clk_a 0 cparasitic c=15f
xw_en_amp en_amp 0 cparasitic c=20f
xw_en_amp_b en_amp_b 0 cparasitic c=20f
xw_vg_off vg_off 0 cparasitic c=10f
xw_ib_amp ib_amp 0 cparasitic c=10f
xw_ib_buf ib_buf 0 cparasitic c=15f

vdda vdda 0 {vdd}
iibias 0 ibias 10u
vsrc src 0 {vin_dc}
rsrc src vin 50

* rshunt gives floating power-down nodes a path to ground
.options reltol=1e-5 method=gear rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vg vh vout
tran 0.5n 1.7u 0 1n uic
wrdata model_wake.txt v(vg) v(vh) v(vout)
.endc
.end
