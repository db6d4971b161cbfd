xbias ibias ib_amp ib_buf na nb en en_b vdda 0 grulla_bias
* op-amp output vgo left apart from the gate line vg, which the deck closes or probes
xopamp na tap vgo ib_amp en en_b vdda 0 grulla_opamp
xcore vin vh na vg trk trk_b hld dp dp_b dpd vg_off vdda 0 grulla_core
xr2 nb vin tap t0 t0_b t1 t1_b t2 t2_b t3 t3_b vdda 0 grulla_r2
xhold vh 0 grulla_hold

* wire loads as in the top level
xw_vin vin 0 cparasitic c=40f
xw_vg vg 0 cparasitic c=25f
xw_na na 0 cparasitic c=8f
xw_nb nb 0 cparasitic c=8f
xw_tap tap 0 cparasitic c=6f
xw_vh vh 0 cparasitic c=30f

* trim code chosen at typical
vt0 t0 0 {vdd*trim0}
vt0b t0_b 0 {vdd*(1-trim0)}
vt1 t1 0 {vdd*trim1}
vt1b t1_b 0 {vdd*(1-trim1)}
vt2 t2 0 {vdd*trim2}
vt2b t2_b 0 {vdd*(1-trim2)}
vt3 t3 0 {vdd*trim3}
vt3b t3_b 0 {vdd*(1-trim3)}

* supplies and bias
vdda vdda 0 {vdd}
iibias 0 ibias 10u
ven en 0 {vdd}
venb en_b 0 0
vvgoff vg_off 0 0
