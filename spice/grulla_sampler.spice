* grulla_sampler top level
* the d_cosim model grulla_seq_vvp comes from build/rtl/grulla_seq_cosim.model, made by the build

.subckt grulla_sampler vin vout ibias clk clk_seq pd trim0 trim1 trim2 trim3 ready vdda vddd vss

* sequencer
* d_cosim lists a vector from its top bit down
abridge_in [clk pd clk_seq] [seq_sample seq_pd seq_clk] grulla_adc
aseq [seq_sample seq_pd seq_clk] [d_ready d_clk_en d_force d_loop d_amp d_bias] grulla_seq_vvp
abridge_out [d_bias d_amp d_loop d_force d_clk_en d_ready]
+ [b_bias b_amp b_loop b_force b_clk_en b_ready] grulla_dac
* one threshold, so an edge never passes through the unknown state and counts twice
.model grulla_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model grulla_dac dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

* kit cells on vddd between the bridges and the shifters
xbuf_bias bias_en b_bias vddd vss sg13g2_buf_1
xbuf_amp amp_en b_amp vddd vss sg13g2_buf_1
xbuf_loop loop_en b_loop vddd vss sg13g2_buf_1
xbuf_force force_track b_force vddd vss sg13g2_buf_1
xbuf_clk_en clk_en b_clk_en vddd vss sg13g2_buf_1
xbuf_ready ready b_ready vddd vss sg13g2_buf_2

* clock gate, open while track is forced
xgate clk_core clk clk_en force_track vddd vss sg13g2_a21o_1

* level shifters
xls_bias bias_en en_bias en_bias_b vddd vdda vss grulla_levelshift
xls_amp amp_en en_amp en_amp_b vddd vdda vss grulla_levelshift
xls_loop loop_en loop_on vg_off vddd vdda vss grulla_levelshift
xls_clk clk_core clk_a clk_a_b vddd vdda vss grulla_clkshift
xls_trim0 trim0 t0 t0_b vddd vdda vss grulla_levelshift
xls_trim1 trim1 t1 t1_b vddd vdda vss grulla_levelshift
xls_trim2 trim2 t2 t2_b vddd vdda vss grulla_levelshift
xls_trim3 trim3 t3 t3_b vddd vdda vss grulla_levelshift

* analog
xbias ibias ib_amp ib_buf na nb en_bias en_bias_b vdda vss grulla_bias
xclkgen clk_a trk trk_b hld dp dp_b dpd vdda vss grulla_clkgen
xopamp na tap vg ib_amp en_amp en_amp_b vdda vss grulla_opamp
xcore vin vh na vg trk trk_b hld dp dp_b dpd vg_off vdda vss grulla_core
xr2 nb vin tap t0 t0_b t1 t1_b t2 t2_b t3 t3_b vdda vss grulla_r2
xhold vh vss grulla_hold
xbuffer vh vout vout ib_buf en_amp en_amp_b vdda vss grulla_buffer

* estimated wire loads of the nets between blocks; the drawn core, op-amp and R2 bring their own
xw_vin vin vss cparasitic c=40f
xw_vg vg vss cparasitic c=25f
xw_na na vss cparasitic c=8f
xw_nb nb vss cparasitic c=8f
xw_tap tap vss cparasitic c=6f
xw_vh vh vss cparasitic c=30f
xw_vout vout vss cparasitic c=60f
xw_trk trk vss cparasitic c=12f
xw_trk_b trk_b vss cparasitic c=12f
xw_hld hld vss cparasitic c=10f
xw_dp dp vss cparasitic c=10f
xw_dp_b dp_b vss cparasitic c=10f
xw_dpd dpd vss cparasitic c=10f
xw_clk_a clk_a vss cparasitic c=15f
xw_en_amp en_amp vss cparasitic c=20f
xw_en_amp_b en_amp_b vss cparasitic c=20f
xw_vg_off vg_off vss cparasitic c=10f
xw_ib_amp ib_amp vss cparasitic c=10f
xw_ib_buf ib_buf vss cparasitic c=15f
.ends
